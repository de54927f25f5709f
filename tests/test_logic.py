import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import outputs
import rawfile
from frivga import logic
from frivga.cli import MeasurementError
from frivga.raw import RawError

ROOT = Path(__file__).resolve().parents[1]
STEP = 2.5e-9


# reset testbench lines

def test_unknown_bits_counts_x_and_z():
    log = "asserted 0x1z01\nreleased xxXX01\n"
    assert logic.unknown_bits(log, "asserted") == (2, 6)
    assert logic.unknown_bits(log, "released") == (4, 6)


@pytest.mark.parametrize("log", [
    "released 0101\n",
    "asserted 01?1\nreleased 0101\n",
    "asserted\nreleased 0101\n",
    "asserted 0101\nasserted 0101\nreleased 0101\n",
    "",
])
def test_unknown_bits_missing_or_garbled_line_fails(log):
    with pytest.raises(MeasurementError):
        logic.unknown_bits(log, "asserted")


# checks of the bench record

def record(path, gain_errors=None, offsets=None, inverted=(), flipped=None, drop=None):
    """The bench's record with exact gains and selects, less the given errors in dB, offsets from vocm in V,
    inversions and select lines flipped in a segment."""
    gain_errors = gain_errors or {}
    offsets = offsets or {}
    flipped = flipped or {}
    segments = logic.schedule()
    time = np.arange(0, segments[-1].start + logic.SEGMENT + STEP / 2, STEP)
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    offset = np.zeros_like(time)
    selects = {f"v(a_{name})": np.zeros_like(time) for name in logic.SELECTS}
    tone = np.sin(2 * np.pi * logic.FREQUENCY * time)
    for index, segment in enumerate(segments):
        inside = (time >= segment.start) & (time < segment.start + logic.SEGMENT)
        amplitude = logic.OUTPUT_PEAK / 10 ** (segment.nominal_db / 20)
        source[inside] = amplitude * tone[inside]
        if not segment.pd:
            sign = -1 if index in inverted else 1
            output[inside] = sign * source[inside] * 10 ** ((segment.nominal_db + gain_errors.get(index, 0)) / 20)
        offset[inside] = offsets.get(index, 0)
        for name, high in logic.expected_selects(segment).items():
            selects[f"v(a_{name})"][inside] = logic.VDD * (high != (name in flipped.get(index, ())))
    vectors = {
        "v(ep)": logic.INPUT_CM + source / 2,
        "v(en)": logic.INPUT_CM - source / 2,
        "v(outp)": logic.VOCM + offset + output / 2,
        "v(outn)": logic.VOCM + offset - output / 2,
        **selects,
    }
    vectors.pop(drop, None)
    rawfile.write(path, [rawfile.transient(time, **vectors)])
    return path, segments


def failed(results):
    """Segments whose reading failed, and segments whose selects failed, from the pairs of lines."""
    readings = [index for index, (passed, _) in enumerate(results[0::2]) if not passed]
    selects = [index for index, (passed, _) in enumerate(results[1::2]) if not passed]
    return readings, selects


def test_exact_record_passes_every_check(tmp_path):
    results = logic.check(*record(tmp_path / "exact.raw"))
    assert len(results) == 32
    assert failed(results) == ([], [])


def test_gain_read_to_a_tenth_of_a_decibel(tmp_path):
    # segment 1 is L0 released, 7 is L3, 15 is H3
    results = logic.check(*record(tmp_path / "errors.raw", gain_errors={1: 0.2, 7: -0.4, 15: 6.02}))
    assert failed(results) == ([7, 15], [])
    assert "gain 0.200 dB" in results[2][1]
    assert "gain 24.020 dB" in results[30][1]


def test_inverted_output_fails(tmp_path):
    results = logic.check(*record(tmp_path / "inverted.raw", inverted={5}))
    assert failed(results) == ([5], [])
    assert "inverted" in results[10][1]


def test_power_down_offset_from_vocm(tmp_path):
    results = logic.check(*record(tmp_path / "offsets.raw", offsets={0: 0.002, 4: 0.02, 10: -0.02}))
    assert failed(results) == ([4, 10], [])


def test_select_off_its_level_fails(tmp_path):
    # cc lines exchanged at H0 released, and power_down lost at L1 asserted
    results = logic.check(*record(tmp_path / "selects.raw", flipped={9: ("cc_high", "cc_low"), 2: ("power_down",)}))
    assert failed(results) == ([], [2, 9])
    assert "cc_high, cc_low off their level" in results[19][1]


def test_missing_vector_fails(tmp_path):
    path, segments = record(tmp_path / "no_outn.raw", drop="v(outn)")
    with pytest.raises(RawError):
        logic.check(path, segments)


def test_garbled_or_short_record_fails(tmp_path):
    path, segments = record(tmp_path / "whole.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawError):
        logic.check(garbled, segments)

    time = np.arange(0, 10e-6, STEP)
    short = tmp_path / "short.raw"
    flat = np.full_like(time, 0.45)
    vectors = {f"v({name})": flat for name in ["ep", "en", "outp", "outn"] + [f"a_{name}" for name in logic.SELECTS]}
    rawfile.write(short, [rawfile.transient(time, **vectors)])
    with pytest.raises(MeasurementError):
        logic.check(short, segments)
    with pytest.raises(MeasurementError):
        logic.check(path, [])


def test_schedule_holds_every_combination():
    segments = logic.schedule()
    assert sorted((s.range, s.step, s.pd) for s in segments) == [
        (r, s, p) for r in (0, 1) for s in range(4) for p in (0, 1)]
    assert segments[0].pd == 1


def test_expected_selects_of_the_decode():
    def high(range_bit, step, pd):
        levels = logic.expected_selects(logic.Segment(range_bit, step, pd, 0.0))
        return sorted(name for name, level in levels.items() if level)

    taps_n = [f"tap{k}_n" for k in range(7)]
    assert high(1, 0, 0) == sorted(["tap3", "cc_high"] + [name for name in taps_n if name != "tap3_n"])
    assert high(0, 3, 0) == sorted(["tap3", "cc_low"] + [name for name in taps_n if name != "tap3_n"])
    assert high(1, 3, 1) == sorted(["tap0", "power_down"] + [name for name in taps_n if name != "tap0_n"])


# whole runs in a copy of the project

def copy_project(folder, parts):
    for part in parts:
        source = ROOT / part
        if not source.exists():
            pytest.fail(f"{part} is missing")
        target = folder / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return folder


def run_logic(folder, *arguments):
    done = subprocess.run([sys.executable, "-m", "frivga.logic", *arguments, "--dir", str(folder / "run")],
                          cwd=folder, env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True, timeout=300)
    return done.returncode, outputs.figures(done.stdout), done.stdout + done.stderr


def test_reset_on_rtl_and_netlist(tmp_path):
    folder = copy_project(tmp_path, ["rtl", "flow/synth_ctrl.ys", "tb"])
    code, figures, log = run_logic(folder, "reset")
    assert code == 0, log
    assert figures["unknown_outputs"] == 0
    assert figures["outputs_checked"] == 40
    assert figures["unknown_released"] > 0


def test_reset_catches_a_decode_that_ignores_pd(tmp_path):
    folder = copy_project(tmp_path, ["rtl", "flow/synth_ctrl.ys", "tb"])
    rtl = folder / "rtl" / "frivga_ctrl.sv"
    text = rtl.read_text()
    assert "assign code = pd ? 3'd0 : {range, step};" in text
    rtl.write_text(text.replace("assign code = pd ? 3'd0 : {range, step};", "assign code = {range, step};"))
    code, figures, log = run_logic(folder, "reset")
    assert code == 0, log
    # tap and cc_high lines of both views are left unknown; pd still holds cc_low low
    assert figures["unknown_outputs"] == 32


def test_reset_without_testbench_fails(tmp_path):
    folder = copy_project(tmp_path, ["rtl", "flow/synth_ctrl.ys"])
    code, figures, log = run_logic(folder, "reset")
    assert code != 0
    assert "unknown_outputs" not in figures


def test_bench_passes_and_catches_exchanged_step_bits(tmp_path):
    folder = copy_project(tmp_path / "good", ["rtl", "tb", "model"])
    code, figures, log = run_logic(folder, "bench")
    assert code == 0, log
    assert figures["checks"] == 32
    assert figures["failures"] == 0, log

    folder = copy_project(tmp_path / "slip", ["rtl", "tb", "model"])
    patch = ROOT / "tests" / "faults" / "step_bits_exchanged.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True, capture_output=True)
    code, figures, log = run_logic(folder, "bench")
    assert code == 0, log
    # L1 and L2, H1 and H2 trade gains and taps
    assert figures["failures"] == 8, log
