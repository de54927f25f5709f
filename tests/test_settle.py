import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import outputs
import rawfile
from frivga import settle

CASES = Path(__file__).resolve().parent / "cases"
VOCM = 0.45
DM = 0.2
START = 20e-9


def grid(stop=400e-9, step=0.05e-9, seed=1):
    # uneven steps, as a simulator takes them, with START placed off the grid
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write(path, time, cm, dm, names=("v(outp)", "v(outn)")):
    vectors = {names[0]: cm + dm / 2, names[1]: cm - dm / 2}
    rawfile.write(path, [rawfile.transient(time, **vectors)])
    return path


def rise(time, final, tau, initial=0.0):
    elapsed = np.clip(time - START, 0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


def measure(capsys, *arguments):
    return outputs.measure(capsys, settle.main, *arguments)


def arguments(path, mode="wakeup"):
    return [path, "--start", START, "--vocm", VOCM, "--expect-dm", DM, "--mode", mode]


@pytest.mark.parametrize("mode", ["wakeup", "startup"])
@pytest.mark.parametrize("cm_tau, dm_tau", [(4e-9, 10e-9), (10e-9, 4e-9)])
def test_exponential(tmp_path, capsys, mode, cm_tau, dm_tau):
    time = grid()
    path = write(tmp_path / "rise.raw", time, rise(time, VOCM, cm_tau), rise(time, DM, dm_tau))
    code, out, err = measure(capsys, *arguments(path, mode))
    assert code == 0, err
    result = outputs.figures(out)
    assert result["settle_ns"] == pytest.approx(max(cm_tau, dm_tau) * math.log(100) * 1e9, rel=5e-4)
    assert result["settle_own_ns"] == pytest.approx(result["settle_ns"], rel=1e-6)
    assert result["final_cm"] == pytest.approx(VOCM, rel=1e-6)
    assert result["final_dm"] == pytest.approx(DM, rel=1e-6)


@pytest.mark.parametrize("late", ["CM", "DM"])
def test_late_ring_counts(tmp_path, capsys, late):
    time = grid()
    # a bump of 3% from 60 to 70 ns leaves the 1% band until sin^2 falls to 1/3
    bump = np.where((time > 60e-9) & (time < 70e-9), 0.03 * np.sin(np.pi * (time - 60e-9) / 10e-9) ** 2, 0.0)
    cm = rise(time, VOCM, 4e-9) * (1 + (bump if late == "CM" else 0))
    dm = rise(time, DM, 4e-9) * (1 + (bump if late == "DM" else 0))
    exit_time = 60e-9 + 10e-9 * (1 - math.asin(math.sqrt(1 / 3)) / math.pi)

    path = write(tmp_path / "ring.raw", time, cm, dm)
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    result = outputs.figures(out)
    assert result["settle_ns"] == pytest.approx((exit_time - START) * 1e9, rel=5e-4)
    assert result["settle_ns"] > 2 * 4 * math.log(100)


def test_final_value_is_the_mean_of_the_last_five_percent(tmp_path, capsys):
    time = grid()
    end = time[-1]
    drift = 1 + 0.01 * time / end
    path = write(tmp_path / "drift.raw", time, rise(time, VOCM, 4e-9) * drift, rise(time, DM, 4e-9) * drift)
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    result = outputs.figures(out)
    assert result["final_cm"] == pytest.approx(VOCM * (1 + 0.01 * 0.975), rel=1e-5)
    assert result["final_dm"] == pytest.approx(DM * (1 + 0.01 * 0.975), rel=1e-5)


def test_never_leaving_the_band_settles_at_once(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "flat.raw", time, np.full_like(time, VOCM), np.full_like(time, DM))
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    assert outputs.figures(out)["settle_ns"] == 0


@pytest.mark.parametrize("latched", ["CM", "DM"])
def test_latched_output_reads_nan(tmp_path, capsys, latched):
    time = grid()
    cm = rise(time, 1.2 if latched == "CM" else VOCM, 4e-9)
    dm = rise(time, 1.1 if latched == "DM" else DM, 4e-9)
    path = write(tmp_path / "latched.raw", time, cm, dm)
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    assert math.isnan(outputs.figures(out)["settle_ns"])
    offset = (1.2 / VOCM - 1) * 100 if latched == "CM" else (1.1 / DM - 1) * 100
    assert f"final {latched}" in out and f"+{offset:.3g}%" in out
    assert f"final {'DM' if latched == 'CM' else 'CM'}" not in out


def test_final_value_between_the_modes(tmp_path, capsys):
    # 1.5% high passes the 2% of wakeup, and never enters the 1% band of startup
    time = grid()
    path = write(tmp_path / "high.raw", time, rise(time, VOCM, 4e-9), rise(time, 1.015 * DM, 4e-9))

    code, out, err = measure(capsys, *arguments(path, "wakeup"))
    assert code == 0, err
    assert outputs.figures(out)["settle_ns"] == pytest.approx(4 * math.log(100), rel=5e-4)

    code, out, err = measure(capsys, *arguments(path, "startup"))
    assert code == 0, err
    assert math.isnan(outputs.figures(out)["settle_ns"])
    assert "DM is still outside" in out


def test_final_value_off_by_more_than_two_percent(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "off.raw", time, rise(time, 0.98 * VOCM * 0.999, 4e-9), rise(time, DM, 4e-9))
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    assert math.isnan(outputs.figures(out)["settle_ns"])
    assert "final CM" in out


# settling to the output's own final value

@pytest.mark.parametrize("mode", ["wakeup", "startup"])
def test_wrong_final_value_still_settles_to_its_own(tmp_path, capsys, mode):
    # 5% high misses both final-value bands, and enters its own 2 mV band after 10 ns ln(210 / 2)
    time = grid()
    path = write(tmp_path / "high.raw", time, rise(time, VOCM, 4e-9), rise(time, 1.05 * DM, 10e-9))
    code, out, err = measure(capsys, *arguments(path, mode))
    assert code == 0, err
    result = outputs.figures(out)
    assert math.isnan(result["settle_ns"])
    assert result["settle_own_ns"] == pytest.approx(10 * math.log(1.05 * DM / (0.01 * DM)), rel=5e-4)
    assert result["final_dm"] == pytest.approx(1.05 * DM, rel=1e-6)
    assert result["final_cm"] == pytest.approx(VOCM, rel=1e-6)
    assert "never stays" not in out


def test_latched_output_settles_to_its_own_value(tmp_path, capsys):
    # the common mode ends at 1.2 V, inside its own 4.5 mV band after 4 ns ln(1.2 / 4.5 mV)
    time = grid()
    path = write(tmp_path / "latched.raw", time, rise(time, 1.2, 4e-9), rise(time, DM, 4e-9))
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    result = outputs.figures(out)
    assert math.isnan(result["settle_ns"])
    assert result["settle_own_ns"] == pytest.approx(4 * math.log(1.2 / (0.01 * VOCM)), rel=5e-4)
    assert result["final_cm"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("ringing", ["CM", "DM"])
def test_never_settling_output_reads_nan_own(tmp_path, capsys, ringing):
    time = grid()
    tone = 1 + 0.05 * np.sin(2 * np.pi * 50e6 * time)
    cm = rise(time, VOCM, 4e-9) * (tone if ringing == "CM" else 1)
    dm = rise(time, DM, 4e-9) * (tone if ringing == "DM" else 1)
    path = write(tmp_path / "ringing.raw", time, cm, dm)
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    result = outputs.figures(out)
    assert math.isnan(result["settle_ns"])
    assert math.isnan(result["settle_own_ns"])
    assert f"{ringing} never stays within" in out
    assert f"{'DM' if ringing == 'CM' else 'CM'} never stays" not in out


def test_ringing_to_the_end_reads_nan(tmp_path, capsys):
    time = grid()
    dm = DM * (1 + 0.05 * np.sin(2 * np.pi * 50e6 * time))
    path = write(tmp_path / "oscillating.raw", time, rise(time, VOCM, 4e-9), dm)
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    assert math.isnan(outputs.figures(out)["settle_ns"])
    assert "DM is still outside" in out


def test_plain_vector_names(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "plain.raw", time, rise(time, VOCM, 4e-9), rise(time, DM, 10e-9), names=("outp", "outn"))
    code, out, err = measure(capsys, *arguments(path))
    assert code == 0, err
    assert outputs.figures(out)["settle_ns"] == pytest.approx(10 * math.log(100), rel=5e-4)


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    code, out, err = measure(capsys, *arguments(tmp_path / "absent.raw"))
    assert code != 0 and out == ""
    assert "no such raw file" in err


def test_missing_vector_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "one.raw", time, rise(time, VOCM, 4e-9), rise(time, DM, 4e-9), names=("outp", "other"))
    code, out, err = measure(capsys, *arguments(path))
    assert code != 0 and out == ""
    assert "no vector 'outn'" in err


def test_garbled_file_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "cut.raw", time, rise(time, VOCM, 4e-9), rise(time, DM, 4e-9))
    path.write_bytes(path.read_bytes()[:-100])
    code, out, err = measure(capsys, *arguments(path))
    assert code != 0 and out == ""
    assert "garbled" in err


@pytest.mark.parametrize("start", [-1e-9, 400e-9, 1e-6])
def test_start_outside_the_record_fails(tmp_path, capsys, start):
    time = grid()
    path = write(tmp_path / "rise.raw", time, rise(time, VOCM, 4e-9), rise(time, DM, 4e-9))
    code, out, err = measure(capsys, path, f"--start={start}", "--vocm", VOCM, "--expect-dm", DM)
    assert code != 0 and out == ""
    assert "outside the record" in err


def test_ngspice_raw_file(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the raw file that it writes cannot be read"
    shutil.copy(CASES / "rc_settle.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "-n", "rc_settle.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # both outputs step at 20 ns through 1 kohm into 10 pF
    code, out, err = measure(capsys, tmp_path / "rc_settle.raw", "--start", "20n", "--vocm", "0.45",
                             "--expect-dm", "0.2")
    assert code == 0, err
    result = outputs.figures(out)
    assert result["settle_ns"] == pytest.approx(10 * math.log(100), rel=1e-3)
    assert result["final_cm"] == pytest.approx(0.45, rel=1e-4)
    assert result["final_dm"] == pytest.approx(0.2, rel=1e-4)
