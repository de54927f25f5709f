import math

import numpy as np
import pytest

import outputs
import rawfile
from frivga import benches, wave
from frivga.cli import MeasurementError

VDD = 1.2
EDGE = 0.1e-9
STOP = 1000e-9


def pd_wave(time, pulses):
    # vdd over each (rise, fall) pulse, with 0.1 ns edges
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level += VDD * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))
    return level


def record(path, pulses=((200e-9, 400e-9),), release=400e-9, tau=10e-9, pd=None,
           names=("v(outp)", "v(outn)", "v(pd)")):
    # -200 mV before the release, then the differential output turns to +200 mV with tau; the common mode holds
    time = np.unique(np.concatenate((np.arange(0, STOP, 0.1e-9), [STOP])))
    after = np.clip(time - release - EDGE / 2, 0, None)
    differential = np.where(time < release, -0.2, 0.2 - 0.4 * np.exp(-after / tau))
    common = np.full_like(time, 0.45)
    pd = pd_wave(time, pulses) if pd is None else pd(time)
    vectors = dict(zip(names, (common + differential / 2, common - differential / 2, pd)))
    rawfile.write(path / "burst.raw", [rawfile.transient(time, **vectors)])
    return path


def release(path):
    return benches.release(wave.transient(path / "burst.raw"))


def test_release_is_the_middle_of_the_falling_edge(tmp_path):
    record(tmp_path)
    assert release(tmp_path) == pytest.approx(400.05e-9, abs=1e-12)


def test_burst_counts_from_the_release(tmp_path):
    record(tmp_path, tau=10e-9)
    read = outputs.figures("\n".join(benches.measure(["burst", str(tmp_path)])))
    # 0.4 V of differential step into a 2 mV band
    assert read["settle_ns"] == pytest.approx(10 * math.log(200), rel=0.005)
    assert read["final_dm"] == pytest.approx(0.2, rel=1e-4)
    assert read["cm_pd"] == pytest.approx(0.45, abs=1e-9)
    assert read["out_min"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("pulses", [((100e-9, 300e-9), (350e-9, 420e-9)), ((100e-9, 120e-9), (200e-9, 420e-9))])
def test_release_is_the_last_pulse_whichever_is_longer(tmp_path, pulses):
    record(tmp_path, pulses=pulses, release=420e-9)
    assert release(tmp_path) == pytest.approx(420.05e-9, abs=1e-12)


def test_fall_before_the_first_rise_does_not_count(tmp_path):
    # high from the start, down at 50 ns, a burst, then the gap from 300 to 450 ns
    def pd(time):
        return VDD * (np.clip((50e-9 - time) / EDGE, 0, 1) + pd_wave(time, ((300e-9, 450e-9),)) / VDD)
    record(tmp_path, release=450e-9, pd=pd)
    assert release(tmp_path) == pytest.approx(450.05e-9, abs=1e-12)


def test_pd_of_the_opposite_sense_never_falls(tmp_path):
    # low from 200 to 400 ns and high after it, so the last edge rises
    record(tmp_path, pd=lambda time: VDD - pd_wave(time, ((200e-9, 400e-9),)))
    with pytest.raises(MeasurementError, match="never falls after it rises at 4.0005e-07 s"):
        release(tmp_path)


# records that must fail

def test_missing_pd_fails(tmp_path, capsys):
    record(tmp_path, names=("v(outp)", "v(outn)", "v(other)"))
    with pytest.raises(MeasurementError, match="no vector 'pd'"):
        release(tmp_path)
    assert benches.main(["burst", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("level", [0.0, VDD])
def test_pd_that_never_rises_fails(tmp_path, level):
    record(tmp_path, pd=lambda time: np.full_like(time, level))
    with pytest.raises(MeasurementError, match="never rises"):
        release(tmp_path)


def test_pd_that_never_falls_fails(tmp_path):
    record(tmp_path, pulses=((200e-9, 2 * STOP),))
    with pytest.raises(MeasurementError, match="never falls"):
        release(tmp_path)


def test_power_down_shorter_than_the_stretch_fails(tmp_path):
    record(tmp_path, pulses=((397e-9, 400e-9),))
    with pytest.raises(MeasurementError, match="less than the 5 ns power-down stretch"):
        release(tmp_path)


def test_release_too_late_for_the_final_read_fails(tmp_path, capsys):
    # the final read starts at 950 ns, 374.95 ns after a release at 575.05 ns
    record(tmp_path, pulses=((200e-9, 575e-9),), release=575e-9)
    with pytest.raises(MeasurementError, match="earlier than the wakeup bench's 375 ns"):
        release(tmp_path)
    assert benches.main(["burst", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    record(tmp_path, pulses=((200e-9, 574e-9),), release=574e-9)
    assert release(tmp_path) == pytest.approx(574.05e-9, abs=1e-12)


def test_garbled_file_fails(tmp_path, capsys):
    path = record(tmp_path) / "burst.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert benches.main(["burst", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "garbled" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert benches.main(["burst", str(tmp_path)]) == 1
    assert "no such raw file" in capsys.readouterr().err
