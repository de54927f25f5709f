import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import shapes
from layout import rules

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

# the specification's limits: rule, layer, space, width and run in um
SPACING = [
    ("m1_e", "m1", 0.22, 0.3, 1.0),
    ("m1_f", "m1", 0.6, 10.0, 10.0),
    *[(f"{layer}_e", layer, 0.24, 0.39, 1.0) for layer in ("m2", "m3", "m4", "m5")],
    *[(f"{layer}_f", layer, 0.6, 10.0, 10.0) for layer in ("m2", "m3", "m4", "m5")],
    ("tm2_br", "tm2", 5.0, 5.0, 50.0),
]
STEP = 0.01


def check(capsys, path, top="case"):
    code = rules.main([str(path), top])
    captured = capsys.readouterr()
    read = {name: float(value) for name, value in re.findall(r"^rules\.(\w+) = (\S+)$", captured.out, re.MULTILINE)}
    return code, read, captured


def run(capsys, tmp_path, drawing):
    return check(capsys, drawing.write(tmp_path / "case.gds"))


# latch-up tie reach

@pytest.mark.parametrize("distance, violations", [(19.0, 0), (20.0, 0), (21.0, 1)])
def test_tie_reach_across_the_limit(capsys, tmp_path, distance, violations):
    code, read, _ = run(capsys, tmp_path, shapes.nplus_beside_tie(distance))
    assert code == (1 if violations else 0)
    assert read["lu_b_violations"] == violations
    assert read["lu_b_worst_um"] == pytest.approx(distance, abs=0.002)


@pytest.mark.parametrize("offset, violations", [(14.0, 0), (15.0, 1)])
def test_tie_reach_is_euclidean(capsys, tmp_path, offset, violations):
    code, read, _ = run(capsys, tmp_path, shapes.nplus_diagonal(offset))
    assert read["lu_b_violations"] == violations
    assert read["lu_b_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.002)


@pytest.mark.parametrize("left, right", [(22.0, 25.0), (25.0, 22.0)])
def test_tie_reach_worst_in_either_order(capsys, tmp_path, left, right):
    code, read, _ = run(capsys, tmp_path, shapes.nplus_either_side(left, right))
    assert code == 1
    assert read["lu_b_violations"] == 2
    assert read["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_every_part_of_an_area_is_reached(capsys, tmp_path):
    code, read, _ = run(capsys, tmp_path, shapes.nplus_strip(1.0, 30.0))
    assert code == 1
    assert read["lu_b_violations"] == 1
    assert read["lu_b_worst_um"] == pytest.approx(30.0, abs=0.002)


def test_nplus_in_a_well_is_a_well_tap(capsys, tmp_path):
    code, read, _ = run(capsys, tmp_path, shapes.ntap_far_from_tie(40.0))
    assert code == 0
    assert read["lu_b_nplus_areas"] == 0
    assert read["lu_b_violations"] == 0
    assert "lu_b_worst_um" not in read


def test_pplus_in_a_well_is_no_tie(capsys, tmp_path):
    code, read, _ = run(capsys, tmp_path, shapes.tie_in_nwell(5.0, 25.0))
    assert code == 1
    assert read["lu_b_ties"] == 1
    assert read["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("size, violations", [(36.0, 0), (60.0, 1)])
def test_tie_ring_reaches_inwards(capsys, tmp_path, size, violations):
    code, read, _ = run(capsys, tmp_path, shapes.nplus_in_tie_ring(size))
    assert read["lu_b_violations"] == violations
    assert read["lu_b_worst_um"] == pytest.approx(size / 2 - 1, abs=0.002)


def test_nplus_without_any_tie(capsys, tmp_path):
    code, read, _ = run(capsys, tmp_path, shapes.nplus_without_tie())
    assert code == 1
    assert read["lu_b_ties"] == 0
    assert read["lu_b_violations"] == 1
    assert read["lu_b_worst_um"] == math.inf


# wide-line spacing

def spacing_cases():
    for name, layer, space, width, run in SPACING:
        yield pytest.param(name, layer, width + STEP, space - STEP, run + STEP, 1, id=f"{name}-violated")
        yield pytest.param(name, layer, width + STEP, space, run + STEP, 0, id=f"{name}-space-at-limit")
        yield pytest.param(name, layer, width + STEP, space + STEP, run + STEP, 0, id=f"{name}-space-above")
        yield pytest.param(name, layer, width - STEP, space - STEP, run + STEP, 0, id=f"{name}-width-below")
        yield pytest.param(name, layer, width, space - STEP, run + STEP, 0, id=f"{name}-width-at-threshold")
        yield pytest.param(name, layer, width + STEP, space - STEP, run - STEP, 0, id=f"{name}-run-below")
        yield pytest.param(name, layer, width + STEP, space - STEP, run, 0, id=f"{name}-run-at-threshold")


@pytest.mark.parametrize("name, layer, width, space, length, violations", list(spacing_cases()))
def test_wide_spacing(capsys, tmp_path, name, layer, width, space, length, violations):
    code, read, _ = run(capsys, tmp_path, shapes.wide_pair(layer, width, space, length))
    assert read[f"{name}_violations"] == violations
    assert read["wide_space_violations"] == violations
    assert code == (1 if violations else 0)
    if violations:
        assert read[f"{name}_worst_um"] == pytest.approx(space, abs=1e-6)
    else:
        assert f"{name}_worst_um" not in read


@pytest.mark.parametrize("left, right", [(0.22, 0.23), (0.23, 0.22)])
def test_wide_spacing_worst_in_either_order(capsys, tmp_path, left, right):
    code, read, _ = run(capsys, tmp_path, shapes.wide_between("m3", 0.5, left, right, 2.0))
    assert code == 1
    assert read["m3_e_violations"] == 2
    assert read["m3_e_worst_um"] == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("overlap, violations", [(0.99, 0), (1.01, 1)])
def test_run_is_the_overlap_of_the_lines(capsys, tmp_path, overlap, violations):
    code, read, _ = run(capsys, tmp_path, shapes.staggered_pair("m2", 0.5, 0.23, overlap))
    assert read["m2_e_violations"] == violations


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.22, 0)])
def test_notch_of_one_polygon(capsys, tmp_path, space, violations):
    code, read, _ = run(capsys, tmp_path, shapes.hairpin("m1", 0.5, space, 2.0))
    assert read["m1_e_violations"] == violations
    assert read["wide_space_violations"] == violations


def test_inductor_turns_are_left_to_their_own_rules(capsys, tmp_path):
    code, read, _ = run(capsys, tmp_path, shapes.inductor_pair(4.0))
    assert code == 0
    assert read["tm2_br_violations"] == 0


def test_clean_figures_are_complete(capsys, tmp_path):
    code, read, captured = run(capsys, tmp_path, shapes.nplus_beside_tie(5.0))
    assert code == 0
    assert captured.err == ""
    names = [f"{name}_violations" for name, *_ in SPACING] + ["lu_b_violations", "lu_b_worst_um", "wide_space_violations"]
    for name in names:
        assert read[name] == (5.0 if name == "lu_b_worst_um" else 0)


# a check that cannot run

def test_missing_gds_fails(capsys, tmp_path):
    code, read, captured = check(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert captured.out == ""
    assert "no such file" in captured.err


def test_garbled_gds_fails(capsys, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    code, read, captured = check(capsys, path)
    assert code == 2
    assert captured.out == ""


def test_truncated_gds_fails(capsys, tmp_path):
    whole = shapes.nplus_beside_tie(5.0).write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, read, captured = check(capsys, path)
    assert code == 2
    assert captured.out == ""


def test_missing_top_cell_fails(capsys, tmp_path):
    path = shapes.nplus_beside_tie(5.0).write(tmp_path / "case.gds")
    code, read, captured = check(capsys, path, top="frivga_core")
    assert code == 2
    assert captured.out == ""
    assert "frivga_core" in captured.err


def test_empty_top_cell_fails(capsys, tmp_path):
    path = shapes.Drawing().write(tmp_path / "empty.gds")
    code, read, captured = check(capsys, path)
    assert code == 2
    assert captured.out == ""


@pytest.mark.parametrize("distance, code", [(19.0, 0), (21.0, 1)])
def test_exit_status_of_the_script(tmp_path, distance, code):
    path = shapes.nplus_beside_tie(distance).write(tmp_path / "case.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "case"], capture_output=True, text=True, timeout=120)
    assert result.returncode == code
    assert "rules.lu_b_violations" in result.stdout
