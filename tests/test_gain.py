import numpy as np
import pytest

import outputs
import rawfile
from frivga import gain

FREQUENCY = 1e6
INPUT = 0.05

# windows of 4 us, 1 us apart, each with its own amplitude and offset
WINDOWS = [(1e-6, 5e-6), (6e-6, 10e-6), (11e-6, 15e-6)]
NOMINAL = [0.0, 6.0, 18.0]
ERRORS = [0.02, -0.25, 0.1]
OFFSETS = [0.0, 0.03, -0.02]


def grid(stop=16e-6, step=5e-9, seed=3):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def signal(time, errors=ERRORS):
    amplitude = np.zeros_like(time)
    offset = np.zeros_like(time)
    for (start, stop), nominal, error, shift in zip(WINDOWS, NOMINAL, errors, OFFSETS):
        inside = (time >= start - 0.5e-6) & (time < stop + 0.5e-6)
        amplitude[inside] = INPUT * 10 ** ((nominal + error) / 20)
        offset[inside] = shift
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.4)


def write(path, time, differential):
    vectors = {"v(outp)": 0.45 + differential / 2, "v(outn)": 0.45 - differential / 2}
    rawfile.write(path, [rawfile.transient(time, **vectors)])
    return path


def measure(capsys, *arguments):
    return outputs.measure(capsys, gain.main, *arguments)


def windows(order):
    result = []
    for index in order:
        start, stop = WINDOWS[index]
        result += ["--window", f"{start:g}:{stop:g}:{NOMINAL[index]:g}"]
    return result


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_known_amplitudes(tmp_path, capsys, order):
    time = grid()
    path = write(tmp_path / "steps.raw", time, signal(time))
    code, out, err = measure(capsys, path, "--freq", FREQUENCY, "--input-amplitude", INPUT, *windows(order),
                             "--name", "error_db")
    assert code == 0, err
    result = outputs.figures(out)
    for position, index in enumerate(order):
        assert result[f"error_{position}_db"] == pytest.approx(ERRORS[index], abs=0.005)
    assert result["error_db"] == pytest.approx(-0.25, abs=0.005)
    assert out.splitlines()[-1].startswith("error_db = ")


@pytest.mark.parametrize("errors", [(0.1, 0.3, -0.2), (0.1, -0.3, 0.2)])
def test_worst_keeps_its_sign(tmp_path, capsys, errors):
    time = grid()
    path = write(tmp_path / "steps.raw", time, signal(time, errors))
    for order in [(0, 1, 2), (2, 1, 0)]:
        code, out, err = measure(capsys, path, "--freq", FREQUENCY, "--input-amplitude", INPUT, *windows(order),
                                 "--name", "step_error_db")
        assert code == 0, err
        assert outputs.figures(out)["step_error_db"] == pytest.approx(errors[1], abs=0.005)


def test_window_of_exactly_whole_periods(tmp_path, capsys):
    # four periods exactly, then the tone doubles; a fifth period would take some of it
    time = grid()
    wave = np.sin(2 * np.pi * FREQUENCY * time) * np.where(time < 5e-6, INPUT, 2 * INPUT)
    path = write(tmp_path / "exact.raw", time, wave)
    code, out, err = measure(capsys, path, "--freq", FREQUENCY, "--input-amplitude", INPUT,
                             "--window", "1u:5u:0", "--name", "error_db")
    assert code == 0, err
    assert outputs.figures(out)["error_db"] == pytest.approx(0.0, abs=0.005)


# inputs that must fail

@pytest.mark.parametrize("window", ["10e-6:20e-6:0", "0:0.5e-6:0", "5e-6:4e-6:0", "1e-6:2e-6", "a:b:c"])
def test_bad_window_fails(tmp_path, capsys, window):
    time = grid()
    path = write(tmp_path / "steps.raw", time, signal(time))
    arguments = [path, "--freq", FREQUENCY, "--input-amplitude", INPUT, *windows([0]), "--window", window,
                 "--name", "error_db"]
    try:
        code, out, err = measure(capsys, *arguments)
    except SystemExit as stop:
        code, out, err = stop.code, "", capsys.readouterr().err
    assert code != 0 and out == ""
    assert err


def test_window_outside_the_record_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "steps.raw", time, signal(time))
    code, out, err = measure(capsys, path, "--freq", FREQUENCY, "--input-amplitude", INPUT,
                             "--window", "10e-6:20e-6:0", "--name", "error_db")
    assert code != 0 and out == ""
    assert "not inside the record" in err


def test_garbled_file_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "steps.raw", time, signal(time))
    path.write_bytes(path.read_bytes() + b"\x00" * 5)
    code, out, err = measure(capsys, path, "--freq", FREQUENCY, "--input-amplitude", INPUT, *windows([0]),
                             "--name", "error_db")
    assert code != 0 and out == ""
    assert "garbled" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = measure(capsys, tmp_path / "absent.raw", "--freq", FREQUENCY, "--input-amplitude", INPUT,
                             *windows([0]), "--name", "error_db")
    assert code != 0 and out == ""
    assert "no such raw file" in err


def test_missing_vector_fails(tmp_path, capsys):
    time = grid()
    path = tmp_path / "single.raw"
    rawfile.write(path, [rawfile.transient(time, **{"v(outp)": signal(time)})])
    code, out, err = measure(capsys, path, "--freq", FREQUENCY, "--input-amplitude", INPUT, *windows([0]),
                             "--name", "error_db")
    assert code != 0 and out == ""
    assert "no vector 'outn'" in err
