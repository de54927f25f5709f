import numpy as np
import pytest

import outputs
import rawfile
from frivga import excursion

RELEASE = 100e-9
BEFORE = 5e-9
DM = 0.2


def grid(stop=400e-9, step=0.05e-9, seed=1, corners=()):
    # uneven steps, as a simulator takes them, with the release and the waveform's corners on the grid
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time <= stop], [RELEASE], corners)))


def write(path, time, positive, negative, names=("v(outp)", "v(outn)")):
    rawfile.write(path, [rawfile.transient(time, **{names[0]: positive, names[1]: negative})])
    return path


def measure(capsys, path, *extra):
    arguments = [path, "--release", RELEASE, "--before", BEFORE, "--window", "0.35:0.55", *extra]
    return outputs.measure(capsys, excursion.main, *arguments)


def dip_record(time):
    # 0.9 V until 90 ns, 0.62 V in the averaged stretch, a half-sine dip of 0.44 V over 20 ns, then a decay
    elapsed = (time - RELEASE) * 1e9
    cm = np.where(time < 90e-9, 0.9, 0.62)
    dip = (elapsed >= 0) & (elapsed <= 20)
    cm = np.where(dip, 0.62 - 0.44 * np.sin(np.pi * elapsed / 20), cm)
    return np.where(elapsed > 20, 0.45 + 0.17 * np.exp(-(elapsed - 20) / 8), cm)


def test_dip_with_known_levels(tmp_path, capsys):
    time = grid(corners=[110e-9, 120e-9])
    cm = dip_record(time)
    path = write(tmp_path / "dip.raw", time, cm + DM / 2, cm - DM / 2)
    code, out, err = measure(capsys, path)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["cm_pd"] == pytest.approx(0.62, abs=1e-9)
    assert result["cm_min"] == pytest.approx(0.18, abs=1e-6)
    assert result["cm_max"] == pytest.approx(0.62, abs=1e-6)
    assert result["cm_drop"] == pytest.approx(0.44, abs=1e-6)
    assert result["out_min"] == pytest.approx(0.08, abs=1e-6)
    # the dip passes through the window on its way down and leaves it again at 0.62 V, so both count
    assert result["cm_entered_min"] == pytest.approx(0.18, abs=1e-6)
    assert result["cm_entered_max"] == pytest.approx(0.62, abs=1e-6)


def test_entry_from_above(tmp_path, capsys):
    # from 0.9 V down at 50 mV/ns to 0.40 V at 10 ns, into the window at 7 ns, up to 0.60 V at 30 ns, 0.45 V at 50 ns
    corners = RELEASE + np.array([7, 10, 30, 50]) * 1e-9
    time = grid(corners=corners)
    cm = np.interp(time, np.concatenate(([RELEASE], corners)), [0.9, 0.55, 0.40, 0.60, 0.45])
    path = write(tmp_path / "above.raw", time, cm + DM / 2, cm - DM / 2)
    code, out, err = measure(capsys, path)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["cm_pd"] == pytest.approx(0.9, abs=1e-9)
    assert result["cm_min"] == pytest.approx(0.40, abs=1e-9)
    assert result["cm_max"] == pytest.approx(0.9, abs=1e-9)
    assert result["cm_drop"] == pytest.approx(0.5, abs=1e-9)
    assert result["out_min"] == pytest.approx(0.30, abs=1e-9)
    assert result["cm_entered_min"] == pytest.approx(0.40, abs=1e-9)
    assert result["cm_entered_max"] == pytest.approx(0.60, abs=1e-9)


def test_rise_reads_no_drop(tmp_path, capsys):
    # power-down at 0.1 V, a rise to 0.5 V over 10 ns; the window is entered at 0.35 V
    corners = [RELEASE + 10e-9]
    time = grid(corners=corners)
    cm = np.interp(time, [RELEASE, corners[0]], [0.1, 0.5])
    path = write(tmp_path / "rise.raw", time, cm + DM / 2, cm - DM / 2)
    code, out, err = measure(capsys, path)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["cm_pd"] == pytest.approx(0.1, abs=1e-9)
    assert result["cm_drop"] == 0
    assert result["cm_max"] == pytest.approx(0.5, abs=1e-9)
    assert 0.35 <= result["cm_entered_min"] < 0.355
    assert result["cm_entered_max"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("deeper", ["outp", "outn"])
def test_lowest_output_is_the_worse_one(tmp_path, capsys, deeper):
    # 0.45 V on both, dips of 0.30 V and 0.10 V at 10 ns after the release
    time = grid()
    bump = np.clip(1 - np.abs(time - RELEASE - 10e-9) / 10e-9, 0, None)
    deep, shallow = 0.45 - 0.30 * bump, 0.45 - 0.10 * bump
    positive, negative = (deep, shallow) if deeper == "outp" else (shallow, deep)
    path = write(tmp_path / "unequal.raw", time, positive, negative)
    code, out, err = measure(capsys, path)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["out_min"] == pytest.approx(0.15, abs=1e-3)
    assert result["cm_min"] == pytest.approx(0.25, abs=1e-3)
    assert result["cm_drop"] == pytest.approx(0.20, abs=1e-3)


def test_dip_before_the_release_does_not_count(tmp_path, capsys):
    time = grid()
    cm = np.where((time > 50e-9) & (time < 60e-9), 0.05, 0.45)
    path = write(tmp_path / "early.raw", time, cm + DM / 2, cm - DM / 2)
    code, out, err = measure(capsys, path)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["cm_min"] == pytest.approx(0.45, abs=1e-9)
    assert result["out_min"] == pytest.approx(0.35, abs=1e-9)


def test_latched_common_mode_says_so(tmp_path, capsys):
    time = grid()
    cm = np.where(time > RELEASE, 1.2, 0.9)
    path = write(tmp_path / "latched.raw", time, cm, cm)
    code, out, err = measure(capsys, path)
    assert code == 0, err
    result = outputs.figures(out)
    assert "cm_entered_min" not in result and "cm_entered_max" not in result
    assert "CM never enters 0.35 to 0.55 V after the release" in out
    assert result["cm_max"] == pytest.approx(1.2, abs=1e-9)


# inputs that must fail

def test_record_starting_after_the_stretch_fails(tmp_path, capsys):
    time = grid()
    time = time[time >= 97e-9]
    path = write(tmp_path / "late.raw", time, np.full_like(time, 0.55), np.full_like(time, 0.35))
    code, out, err = measure(capsys, path)
    assert code != 0 and out == ""
    assert "before the release" in err


def test_record_ending_before_the_release_fails(tmp_path, capsys):
    time = grid(stop=90e-9)
    time = time[time < 99e-9]
    path = write(tmp_path / "short.raw", time, np.full_like(time, 0.55), np.full_like(time, 0.35))
    code, out, err = measure(capsys, path)
    assert code != 0 and out == ""
    assert "before the release" in err


def test_missing_outn_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "one.raw", time, np.full_like(time, 0.55), np.full_like(time, 0.35),
                 names=("v(outp)", "v(other)"))
    code, out, err = measure(capsys, path)
    assert code != 0 and out == ""
    assert "no vector 'outn'" in err


def test_garbled_file_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "cut.raw", time, np.full_like(time, 0.55), np.full_like(time, 0.35))
    path.write_bytes(path.read_bytes()[:-100])
    code, out, err = measure(capsys, path)
    assert code != 0 and out == ""
    assert "garbled" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = measure(capsys, tmp_path / "absent.raw")
    assert code != 0 and out == ""
    assert "no such raw file" in err


@pytest.mark.parametrize("window", ["0.55:0.35", "0.35", "low:high"])
def test_bad_window_fails(tmp_path, capsys, window):
    time = grid()
    path = write(tmp_path / "flat.raw", time, np.full_like(time, 0.55), np.full_like(time, 0.35))
    with pytest.raises(SystemExit) as stop:
        outputs.measure(capsys, excursion.main, path, "--release", RELEASE, "--before", BEFORE, "--window", window)
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
