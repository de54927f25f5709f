import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import outputs
import rawfile
from frivga import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = ("--band", "1e3", "1e10")


# analytic loops, each a function of frequency in Hz with its continuous phase

def poles(gain, *corners):
    def response(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return gain / np.prod([1 + 1j * frequency / corner for corner in corners], axis=0)

    def phase(frequency):
        return -sum(np.degrees(np.arctan(np.asarray(frequency) / corner)) for corner in corners)

    response.phase = phase
    return response


def peaking(gain, corner, centre, quality):
    def response(frequency):
        frequency = np.asarray(frequency, dtype=float)
        resonance = centre**2 / (centre**2 - frequency**2 + 1j * frequency * centre / quality)
        return gain / (1 + 1j * frequency / corner) * resonance

    def phase(frequency):
        frequency = np.asarray(frequency, dtype=float)
        resonance = np.degrees(np.arctan2(frequency * centre / quality, centre**2 - frequency**2))
        return -np.degrees(np.arctan(frequency / corner)) - resonance

    response.phase = phase
    return response


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def roots(function, low, high, points=200001):
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = function(grid)
    edges = np.nonzero((values[:-1] > 0) != (values[1:] > 0))[0]
    return [bisect(function, grid[k], grid[k + 1]) for k in edges]


def exact(response, low=1e3, high=1e10):
    def magnitude(frequency):
        return np.abs(response(frequency)) - 1.0

    def phase(frequency):
        return response.phase(frequency) + 180.0

    crossings = [(frequency, 180.0 + float(response.phase(frequency))) for frequency in roots(magnitude, low, high)]
    margins = [-20 * math.log10(abs(response(frequency))) for frequency in roots(phase, low, high)]
    return crossings, margins


# test inputs

def injections(gain, ratio=0.5):
    # tv and ti of a loop whose return side drives a divider of ratio Rf/Rg
    forward = gain * (1 + ratio)
    return forward + ratio, (1 + forward) / ratio


def sweep(low=10.0, high=1e10, per_decade=200):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def measure(capsys, *arguments):
    return outputs.measure(capsys, loop.main, *arguments)


def write_loop(path, response, capsys, frequency=None, ascii=False, checks=True, band=BAND):
    frequency = sweep() if frequency is None else frequency
    tv, ti = injections(response(frequency))
    rawfile.write(path, [rawfile.ac(frequency, tv=tv, ti=ti)], ascii=ascii)
    if checks:
        code, out, err = measure(capsys, path, "--crossings", *band)
        assert code == 0, err
        for crossing in crossing_lines(out):
            append_check(path, response, crossing, ascii=ascii)
    return path


def crossing_lines(text):
    return [float(value) for value in re.findall(r"^crossing = (\S+)$", text, re.MULTILINE)]


def append_check(path, response, frequency, scale=1.0, ascii=False):
    tv, ti = injections(response(np.array([frequency])) * scale)
    rawfile.write(path, [rawfile.ac([frequency], tv=tv, ti=ti)], ascii=ascii, append=True)


# margins of analytic loops

@pytest.mark.parametrize("ascii", [False, True])
def test_two_pole_margin(tmp_path, capsys, ascii):
    gain, first, second = 1000.0, 1e5, 1e8
    response = poles(gain, first, second)

    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    path = write_loop(tmp_path / "two_pole.raw", response, capsys, ascii=ascii)
    code, out, err = measure(capsys, path, *BAND)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result["fc_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert "gm_db" not in result
    assert "phase stays above -180 deg in the band" in out


def test_both_injections_are_used():
    frequency = sweep(1e3, 1e9, 20)
    response = poles(1000.0, 1e5, 1e8)(frequency)
    tv, ti = injections(response)
    assert np.allclose(loop.loop_gain(tv, ti), response, rtol=1e-12)
    assert not np.allclose(tv, response, rtol=0.1)
    assert not np.allclose(ti, response, rtol=0.1)


def test_three_pole_gain_margin(tmp_path, capsys):
    response = poles(1000.0, 1e4, 1e7, 1e8)
    (crossing,), (margin,) = exact(response)

    path = write_loop(tmp_path / "three_pole.raw", response, capsys)
    code, out, err = measure(capsys, path, *BAND)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(crossing[1], abs=0.05)
    assert result["fc_mhz"] == pytest.approx(crossing[0] / 1e6, rel=1e-3)
    assert result["gm_db"] == pytest.approx(margin, abs=0.05)
    assert 40 < result["pm_deg"] < 55 and 15 < result["gm_db"] < 25


def test_three_pole_phase_past_minus_180(tmp_path, capsys):
    response = poles(1e5, 1e3, 1e6, 2e6)
    (crossing,), (margin,) = exact(response)
    wrapped = 180 + math.degrees(np.angle(response(crossing[0])))
    assert crossing[1] < -30 and abs(wrapped - crossing[1]) > 300

    path = write_loop(tmp_path / "wrapped.raw", response, capsys)
    code, out, err = measure(capsys, path, *BAND)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(crossing[1], abs=0.05)
    assert result["gm_db"] == pytest.approx(margin, abs=0.05)
    assert result["gm_db"] < 0


def test_worst_crossing_of_one_loop(tmp_path, capsys):
    response = peaking(1000.0, 1e4, 4e7, 20.0)
    crossings, margins = exact(response)
    assert len(crossings) == 3
    worst = min(crossings, key=lambda item: item[1])
    assert worst != crossings[0]

    path = write_loop(tmp_path / "peaking.raw", response, capsys, frequency=sweep(per_decade=400))
    code, out, err = measure(capsys, path, *BAND)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(worst[1], abs=0.05)
    assert result["fc_mhz"] == pytest.approx(worst[0] / 1e6, rel=1e-3)
    assert result["gm_db"] == pytest.approx(min(margins), abs=0.05)


def test_crossings_outside_the_band_are_not_read(tmp_path, capsys):
    response = peaking(1000.0, 1e4, 4e7, 20.0)
    crossings, _ = exact(response)
    path = write_loop(tmp_path / "peaking.raw", response, capsys, frequency=sweep(per_decade=400))

    code, out, err = measure(capsys, path, "--band", "1e3", "2e7")
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(crossings[0][1], abs=0.05)
    assert result["fc_mhz"] == pytest.approx(crossings[0][0] / 1e6, rel=1e-3)

    code, out, err = measure(capsys, path, "--band", "1e3", "2e7", "--crossings")
    assert code == 0, err
    assert len(crossing_lines(out)) == 1


def test_phase_crossing_outside_the_band_is_not_read(tmp_path, capsys):
    response = poles(1000.0, 1e4, 1e7, 1e8)
    (crossing,), _ = exact(response)
    band = ("--band", "1e3", "2e7")
    path = write_loop(tmp_path / "three_pole.raw", response, capsys, band=band)

    code, out, err = measure(capsys, path, *band)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(crossing[1], abs=0.05)
    assert "gm_db" not in result
    assert "phase stays above -180 deg in the band" in out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_codes_in_either_order(tmp_path, capsys, order):
    responses = [poles(1000.0, 1e4, 1e7, 1e8), poles(800.0, 1e4, 2.5e7, 2.5e7)]
    expected = [exact(response) for response in responses]
    phase = [crossings[0] for crossings, _ in expected]
    gain = [margins[0] for _, margins in expected]
    # the code with the worse phase margin has the better gain margin
    assert phase[0][1] < phase[1][1] and gain[0] > gain[1]

    paths = [write_loop(tmp_path / f"code{index}.raw", responses[index], capsys) for index in range(2)]
    code, out, err = measure(capsys, *[paths[index] for index in order], *BAND)
    assert code == 0, err
    result = outputs.figures(out)
    assert result["pm_deg"] == pytest.approx(phase[0][1], abs=0.05)
    assert result["fc_mhz"] == pytest.approx(phase[0][0] / 1e6, rel=1e-3)
    assert result["gm_db"] == pytest.approx(gain[1], abs=0.05)


def test_crossing_lines(tmp_path, capsys):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys, checks=False)
    code, out, err = measure(capsys, path, "--crossings", *BAND)
    assert code == 0, err
    assert re.fullmatch(r"crossing = \d\.\d{9}e[+-]\d\d\n", out)


# inputs that must fail

def test_no_crossing_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "low.raw", poles(0.5, 1e6), capsys, checks=False)
    for extra in ([], ["--crossings"]):
        code, out, err = measure(capsys, path, *BAND, *extra)
        assert code != 0
        assert out == ""
        assert "never crosses 0 dB" in err


def test_crossing_only_outside_the_band_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys)
    code, out, err = measure(capsys, path, "--band", "1e3", "1e7")
    assert code != 0 and out == ""
    assert "never crosses 0 dB" in err


def test_band_beyond_the_sweep_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys)
    code, out, err = measure(capsys, path, "--band", "1e3", "1e11")
    assert code != 0 and out == ""
    assert "beyond the sweep" in err


def test_empty_band_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys)
    code, out, err = measure(capsys, path, "--band", "1e8", "1e6")
    assert code != 0 and out == ""
    assert "empty" in err


def test_swapped_sign_fails(tmp_path, capsys):
    response = poles(1000.0, 1e5, 1e8)
    path = write_loop(tmp_path / "inverted.raw", lambda frequency: -response(frequency), capsys, checks=False)
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "wrong sign" in err


def test_coarse_sweep_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "coarse.raw", peaking(1000.0, 1e4, 4e7, 200.0), capsys,
                      frequency=sweep(per_decade=20), checks=False)
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "more points" in err


def test_missing_check_point_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys, checks=False)
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "crossing 1" in err and "no check point" in err


def test_check_point_at_another_frequency_fails(tmp_path, capsys):
    response = poles(1000.0, 1e5, 1e8)
    path = write_loop(tmp_path / "two_pole.raw", response, capsys, checks=False)
    _, out, _ = measure(capsys, path, "--crossings", *BAND)
    (crossing,) = crossing_lines(out)
    append_check(path, response, crossing * (1 + 1e-5))
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "no check point" in err and "closest check point" in err


@pytest.mark.parametrize("reading, passes", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_check_point_reading(tmp_path, capsys, reading, passes):
    response = poles(1000.0, 1e5, 1e8)
    path = write_loop(tmp_path / "two_pole.raw", response, capsys, checks=False)
    _, out, _ = measure(capsys, path, "--crossings", *BAND)
    (crossing,) = crossing_lines(out)
    append_check(path, response, crossing, scale=10 ** (reading / 20))
    code, out, err = measure(capsys, path, *BAND)
    if passes:
        assert code == 0, err
        assert "pm_deg" in outputs.figures(out)
    else:
        assert code != 0 and out == ""
        assert f"reads {reading:+.4f} dB" in err


def test_every_crossing_needs_its_check_point(tmp_path, capsys):
    response = peaking(1000.0, 1e4, 4e7, 20.0)
    path = write_loop(tmp_path / "peaking.raw", response, capsys, frequency=sweep(per_decade=400), checks=False)
    _, out, _ = measure(capsys, path, "--crossings", *BAND)
    crossings = crossing_lines(out)
    assert len(crossings) == 3
    for frequency in crossings[:2]:
        append_check(path, response, frequency)
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "crossing 3" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = measure(capsys, tmp_path / "absent.raw", *BAND)
    assert code != 0 and out == ""
    assert "no such raw file" in err


def test_missing_vector_fails(tmp_path, capsys):
    frequency = sweep()
    tv, _ = injections(poles(1000.0, 1e5, 1e8)(frequency))
    path = tmp_path / "tv_only.raw"
    rawfile.write(path, [rawfile.ac(frequency, tv=tv, other=tv)])
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "no vector 'ti'" in err


def garbled(blob):
    header = blob.find(b"Plotname", 200)
    return {
        "cut in the data": blob[:len(blob) // 2],
        "cut in the last header": blob[:header + 20],
        "bytes after the last plot": blob + b"garbage\n",
        "text only": b"this is not a raw file\n" * 4,
        "bad point count": blob.replace(b"No. Points: ", b"No. Points: x", 1),
        "empty": b"",
    }


@pytest.mark.parametrize("case", list(garbled(b"")))
@pytest.mark.parametrize("ascii", [False, True])
def test_garbled_raw_file_fails(tmp_path, capsys, case, ascii):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys, ascii=ascii)
    code, _, err = measure(capsys, path, *BAND)
    assert code == 0, err

    path.write_bytes(garbled(path.read_bytes())[case])
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "garbled" in err or "empty" in err


def test_garbled_ascii_number_fails(tmp_path, capsys):
    path = write_loop(tmp_path / "two_pole.raw", poles(1000.0, 1e5, 1e8), capsys, ascii=True)
    text = path.read_text().splitlines()
    line = text.index("Values:") + 22
    assert "e+" in text[line]
    text[line] = text[line].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    code, out, err = measure(capsys, path, *BAND)
    assert code != 0 and out == ""
    assert "garbled" in err


# a raw file that ngspice writes itself

def rc_loop(frequency):
    # values of tests/cases/rc_loop.sp
    gain, r1, c1, r2, c2, rf, rg = 100.0, 1e3, 1e-9, 1e3, 10e-12, 10e3, 10e3
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    load = (rf + rg) / (1 + s * c2 * (rf + rg))
    return gain / (1 + s * r1 * c1) * load / (r2 + load) * rg / (rf + rg)


@pytest.mark.parametrize("ascii", [False, True])
def test_ngspice_raw_file(tmp_path, ascii):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the raw file that it writes cannot be read"
    shutil.copy(CASES / "rc_loop.sp", tmp_path)
    options = ["-D", "ascii"] if ascii else []
    environment = dict(os.environ, PYTHONPATH=str(ROOT))

    def spice(*extra):
        result = subprocess.run([ngspice, "-b", "-n", *options, *extra, "rc_loop.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr

    def extractor(*extra):
        return subprocess.run([sys.executable, "-m", "frivga.loop", "rc_loop.raw", "--band", "1e5", "1e10", *extra],
                              cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)

    spice()
    result = extractor("--crossings")
    assert result.returncode == 0, result.stderr
    crossings = crossing_lines(result.stdout)
    assert len(crossings) == 1

    result = extractor()
    assert result.returncode != 0 and result.stdout == ""
    assert "no check point" in result.stderr

    spice("-D", f"crossing={crossings[0]:.9e}")
    result = extractor()
    assert result.returncode == 0, result.stderr

    low, high = 1e5, 1e9
    crossover = bisect(lambda frequency: abs(rc_loop(frequency)) - 1, low, high)
    margin = 180 + math.degrees(np.angle(rc_loop(crossover)))
    measured = outputs.figures(result.stdout)
    assert measured["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert measured["fc_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert "gm_db" not in measured
