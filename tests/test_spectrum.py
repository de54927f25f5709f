import numpy as np
import pytest

import outputs
import rawfile
from frivga import spectrum

FREQUENCY = 10e6
AMPLITUDE = 0.2


def grid(stop=2.2e-6, step=0.2e-9, seed=2):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, hd2_dbc=-70.0, hd3_dbc=-60.0, offset=0.01):
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    return (offset + AMPLITUDE * np.sin(phase)
            + AMPLITUDE * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 0.7)
            + AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1))


def write(path, time, differential, common=0.45):
    vectors = {"v(outp)": common + differential / 2, "v(outn)": common - differential / 2}
    rawfile.write(path, [rawfile.transient(time, **vectors)])
    return path


def measure(capsys, *arguments):
    return outputs.measure(capsys, spectrum.main, *arguments)


def read(path, capsys, harmonic=3, start=1e-6, periods=10, *extra):
    return measure(capsys, path, "--freq", FREQUENCY, "--from", start, "--periods", periods,
                   "--harmonic", harmonic, *extra)


@pytest.mark.parametrize("harmonic, expected", [(3, -60.0), (2, -70.0)])
def test_known_harmonic(tmp_path, capsys, harmonic, expected):
    time = grid()
    path = write(tmp_path / "tone.raw", time, tone(time))
    code, out, err = read(path, capsys, harmonic)
    assert code == 0, err
    result = outputs.figures(out)
    assert result[f"hd{harmonic}_dbc"] == pytest.approx(expected, abs=0.05)
    assert result["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-3)


def test_single_vector(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "tone.raw", time, tone(time))
    code, out, err = read(path, capsys, 3, 1e-6, 10, "--signal", "outp")
    assert code == 0, err
    result = outputs.figures(out)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert result["fundamental_v"] == pytest.approx(AMPLITUDE / 2, rel=1e-3)


def test_steps_that_follow_the_signal(tmp_path, capsys):
    # the step shrinks where the tone bends most, as a simulator's step control does
    bend = lambda t: 0.25e-9 * (1 - 0.8 * np.abs(np.sin(2 * np.pi * FREQUENCY * t + 0.3)))
    time = [0.0]
    while time[-1] < 2.2e-6:
        time.append(time[-1] + bend(time[-1]))
    time = np.array(time)
    assert np.ptp(np.diff(time)) > 0.1e-9

    path = write(tmp_path / "tone.raw", time, tone(time))
    code, out, err = read(path, capsys)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert result["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-3)


def test_window_follows_from(tmp_path, capsys):
    # the tone is clean before 1 us and distorted after it
    time = grid()
    clean = tone(time, hd2_dbc=-200, hd3_dbc=-200)
    path = write(tmp_path / "tone.raw", time, np.where(time < 1e-6, clean, tone(time)))

    code, out, err = read(path, capsys, 3, 0.05e-6, 9)
    assert code == 0, err
    assert outputs.figures(out)["hd3_dbc"] < -100

    code, out, err = read(path, capsys, 3, 1.05e-6, 9)
    assert code == 0, err
    assert outputs.figures(out)["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)


# inputs that must fail

@pytest.mark.parametrize("start, periods", [(1.5e-6, 10), (-0.1e-6, 5), (3e-6, 1)])
def test_window_outside_the_record_fails(tmp_path, capsys, start, periods):
    time = grid()
    path = write(tmp_path / "tone.raw", time, tone(time))
    code, out, err = measure(capsys, path, "--freq", FREQUENCY, f"--from={start}", "--periods", periods,
                             "--harmonic", 3)
    assert code != 0 and out == ""
    assert "not inside the record" in err


def test_coarse_record_fails(tmp_path, capsys):
    time = grid(step=2e-9)
    path = write(tmp_path / "tone.raw", time, tone(time))
    code, out, err = read(path, capsys)
    assert code != 0 and out == ""
    assert "steps" in err


def test_no_tone_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "flat.raw", time, np.zeros_like(time))
    code, out, err = read(path, capsys)
    assert code != 0 and out == ""
    assert "no tone" in err


def test_garbled_file_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "tone.raw", time, tone(time))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 12])
    code, out, err = read(path, capsys)
    assert code != 0 and out == ""
    assert "garbled" in err


def test_missing_vector_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "tone.raw", time, tone(time))
    code, out, err = read(path, capsys, 3, 1e-6, 10, "--signal", "outp-outq")
    assert code != 0 and out == ""
    assert "no vector 'outq'" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = read(tmp_path / "absent.raw", capsys)
    assert code != 0 and out == ""
    assert "no such raw file" in err


def test_ac_plot_is_not_a_transient(tmp_path, capsys):
    path = tmp_path / "ac.raw"
    rawfile.write(path, [rawfile.ac(np.logspace(3, 9, 61), **{"v(outp)": np.ones(61, complex)})])
    code, out, err = read(path, capsys)
    assert code != 0 and out == ""
    assert "0 transient plots" in err
