import argparse
import math

import numpy as np
import pytest

import outputs
import rawfile
from frivga import benches, loop_run
from frivga.cli import MeasurementError

SIM_ERRORS = [0.01, -0.02, 0.03, -0.05, 0.04, -0.12, 0.08, 0.02]


def sim_record(path, errors=SIM_ERRORS, im3_dbc=-55.0, cm_tau=10e-9, dm_tau=5e-9, cm_ring=0.0):
    time = np.arange(0, 11.4e-6 + 0.25e-9, 0.25e-9)
    differential = np.zeros_like(time)
    for code, error in enumerate(errors):
        start = 0 if code == 0 else benches.SIM_FIRST + code * benches.SIM_SLOT
        inside = (time >= start) & (time < benches.SIM_FIRST + (code + 1) * benches.SIM_SLOT)
        amplitude = benches.SIM_INPUT * 10 ** ((benches.nominal_db(code) + error) / 20)
        differential[inside] = amplitude * np.sin(2 * np.pi * 2e6 * time[inside] + 0.3)
    tone = 0.1
    product = tone * 10 ** (im3_dbc / 20)
    late = time >= benches.SIM_TWO_TONE
    differential[late] = (tone * (np.sin(2 * np.pi * 9e6 * time[late]) + np.sin(2 * np.pi * 11e6 * time[late]))
                          + product * np.sin(2 * np.pi * 13e6 * time[late]))

    # powered down until the release, then a common-mode and a differential offset decay
    after = np.clip(time - benches.RELEASE, 0, None)
    common = 0.45 + 0.1 * np.exp(-after / cm_tau) + cm_ring * np.sin(2 * np.pi * 20e6 * after)
    differential = differential + 0.005 * np.exp(-after / dm_tau)
    down = time < benches.RELEASE
    common[down], differential[down] = 0.0, 0.0
    rawfile.write(path / "sim.raw", [rawfile.transient(time, **{"v(outp)": common + differential / 2,
                                                                 "v(outn)": common - differential / 2})])


def figures(lines):
    return outputs.figures("\n".join(lines))


def test_nominal_gain_of_each_code():
    assert [benches.nominal_db(code) for code in range(8)] == [0, 3, 6, 9, 9, 12, 15, 18]


def test_sim_reads_each_code_in_its_own_slot(tmp_path):
    sim_record(tmp_path)
    read = figures(benches.measure(["sim", str(tmp_path)]))
    for code, error in enumerate(SIM_ERRORS):
        assert read[f"error_{code}_db"] == pytest.approx(error, abs=0.005)
    assert read["step_error_db"] == pytest.approx(-0.12, abs=0.005)
    assert read["im3_dbc"] == pytest.approx(-55.0, abs=0.3)


def test_sim_wakeup_waits_for_the_slower_output(tmp_path):
    # 1% bands: 4.5 mV about the 0.45 V common mode, 0.25 mV about the 25 mV tone at L0
    sim_record(tmp_path, cm_tau=10e-9, dm_tau=5e-9)
    read = figures(benches.measure(["sim", str(tmp_path)]))
    assert read["wakeup_ns"] == pytest.approx(10 * math.log(0.1 / 0.0045), rel=0.01)
    sim_record(tmp_path, cm_tau=5e-9, dm_tau=20e-9)
    read = figures(benches.measure(["sim", str(tmp_path)]))
    assert read["wakeup_ns"] == pytest.approx(20 * math.log(0.005 / 0.00025), rel=0.01)
    assert read["step_error_db"] == pytest.approx(-0.12, abs=0.005)


def test_sim_wakeup_still_ringing_at_the_first_step_reads_nan(tmp_path):
    sim_record(tmp_path, cm_ring=0.01)
    lines = benches.measure(["sim", str(tmp_path)])
    assert math.isnan(figures(lines)["wakeup_ns"])
    assert any("CM never stays within" in line for line in lines)


def test_sim_without_record_fails(tmp_path, capsys):
    assert benches.main(["sim", str(tmp_path)]) == 1
    assert "wakeup_ns" not in capsys.readouterr().out


def test_sim_worst_keeps_its_sign_in_either_order(tmp_path):
    sim_record(tmp_path, errors=list(reversed(SIM_ERRORS)))
    assert figures(benches.measure(["sim", str(tmp_path)]))["step_error_db"] == pytest.approx(-0.12, abs=0.005)


def test_tran_uses_the_code_gain(tmp_path):
    time = np.arange(0, 2.6e-6 + 1e-9, 1e-9)
    amplitude = 0.2 * 10 ** (0.1 / 20)
    differential = amplitude * np.sin(2 * np.pi * 1e6 * time)
    rawfile.write(tmp_path / "tran.raw", [rawfile.transient(time, **{"v(outp)": 0.45 + differential / 2,
                                                                     "v(outn)": 0.45 - differential / 2})])
    assert figures(benches.measure(["tran", str(tmp_path), "--code", "7"]))["gain_error_db"] == pytest.approx(0.1, abs=0.005)
    assert figures(benches.measure(["tran", str(tmp_path), "--code", "0"]))["gain_error_db"] == pytest.approx(0.1, abs=0.005)


def test_tran_without_code_or_with_a_fraction_fails(tmp_path):
    with pytest.raises(MeasurementError):
        benches.measure(["tran", str(tmp_path)])
    with pytest.raises(MeasurementError):
        benches.measure(["tran", str(tmp_path), "--code", "2.5"])


def test_missing_record_fails(tmp_path):
    assert benches.main(["wakeup", str(tmp_path)]) == 1


def test_wakeup_counts_from_the_release(tmp_path):
    time = np.arange(0, 500e-9, 0.1e-9)
    after = np.clip(time - benches.RELEASE, 0, None)
    settle = 1 - np.exp(-after / 10e-9)
    outp = 0.45 + 0.1 * settle
    outn = 0.45 - 0.1 * settle
    rawfile.write(tmp_path / "wakeup.raw", [rawfile.transient(time, **{"v(outp)": outp, "v(outn)": outn})])
    read = figures(benches.measure(["wakeup", str(tmp_path)]))
    assert read["settle_ns"] == pytest.approx(10 * math.log(100), rel=0.01)
    assert read["settle_own_ns"] == pytest.approx(read["settle_ns"], rel=1e-6)
    assert read["final_dm"] == pytest.approx(0.2, rel=1e-4)
    assert read["cm_pd"] == pytest.approx(0.45, abs=1e-9)
    assert read["cm_drop"] == pytest.approx(0, abs=1e-9)
    assert read["out_min"] == pytest.approx(0.35, abs=1e-9)
    assert read["cm_entered_max"] == pytest.approx(0.45, abs=1e-9)


def test_wakeup_without_the_power_down_stretch_fails(tmp_path):
    time = np.arange(97e-9, 500e-9, 0.1e-9)
    level = np.full_like(time, 0.45)
    rawfile.write(tmp_path / "wakeup.raw", [rawfile.transient(time, **{"v(outp)": level + 0.1,
                                                                       "v(outn)": level - 0.1})])
    assert benches.main(["wakeup", str(tmp_path)]) == 1


def test_loop_deck_without_analysis_marker_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n.control\nlet tv = 1\n.endc\n.end\n")
    with pytest.raises(loop_run.RunError):
        loop_run.compose(deck, "", "cells.spice", {"code": 7}, lambda vectors: vectors)


def test_loop_deck_takes_parameters_after_its_own(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param code=7\nR1 a 0 1k\n.control\n* analysis\nlet tv = 1\n.endc\n.end\n")
    text = loop_run.compose(deck, "* header", "cells.spice", {"code": 3}, lambda vectors: "ac lin 1 1 1\n" + vectors)
    assert text.index(".param code=7") < text.index(".param code=3") < text.index("ac lin 1 1 1")
    assert "let tv = 1" in text


def test_code_argument():
    assert loop_run.code_number("4.0") == 4
    for wrong in ("8", "-1", "2.5"):
        with pytest.raises(argparse.ArgumentTypeError):
            loop_run.code_number(wrong)


def rail_record(path, names=("v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)")):
    # from 1.2 V on both outputs and 1.1 V and 1.0 V on the summing nodes, into vocm and 200 mV with 40 ns
    time = np.arange(0, 1.5e-6, 0.2e-9)
    fall = np.exp(-time / 40e-9)
    outp = 0.55 + (1.2 - 0.55) * fall
    outn = 0.35 + (1.2 - 0.35) * fall
    vectors = dict(zip(names, (outp, outn, 0.3 + 0.8 * fall, 0.3 + 0.7 * fall)))
    rawfile.write(path / "rail.raw", [rawfile.transient(time, **vectors)])


def test_rail_counts_from_the_start_and_reads_the_held_state(tmp_path):
    rail_record(tmp_path)
    read = figures(benches.measure(["rail", str(tmp_path), "--code", "0"]))
    # the common mode enters its 4.5 mV band last, after 40 ns ln(0.75 / 4.5 mV); the difference after 40 ns ln(100)
    assert read["settle_ns"] == pytest.approx(40 * math.log(0.75 / 0.0045), rel=0.005)
    assert read["out_start"] == pytest.approx(1.2, abs=1e-9)
    assert read["sum_start"] == pytest.approx(1.0, abs=1e-9)


def test_rail_without_summing_nodes_fails(tmp_path):
    rail_record(tmp_path, names=("v(outp)", "v(outn)", "v(a)", "v(b)"))
    assert benches.main(["rail", str(tmp_path)]) == 1
