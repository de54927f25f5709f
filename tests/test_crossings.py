import json

import pytest

from conftest import ROOT
from frivga import crossings
from frivga.records import RecordError, read_runs

SPECIFIED = {
    ("ss", 1.08, 85, "wcs"), ("ff", 1.08, 85, "bcs"), ("ff", 1.32, -20, "bcs"),
    ("ss", 1.08, -20, "bcs"), ("ss", 1.32, 85, "bcs"), ("ff", 1.08, -20, "wcs"), ("ff", 1.32, 85, "wcs"),
    ("sf", 1.08, -20, "typ"), ("fs", 1.08, -20, "typ"),
}


def test_crossings_cover_the_specified_ranges():
    found = crossings.corners(ROOT / crossings.CONFIG)
    assert {(corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ")) for corner in found} == SPECIFIED
    for corner in found:
        assert corner.get("res", "typ") == corner.get("cap", "typ") == corner.get("hbt", "typ")
        assert 1.08 <= corner["vdd"] <= 1.32 and -20 <= corner["temp"] <= 85


def test_every_run_has_one_core_and_a_folder_of_its_own():
    commands = [crossings.command(crossing, bench) for crossing in ("one", "two") for bench, _ in crossings.BENCHES]
    outs = [argv[argv.index("--out") + 1] for argv in commands]
    assert len(set(outs)) == len(commands)
    assert all(argv[argv.index("-j") + 1] == "1" and argv[argv.index("--samples") + 1] == "0" for argv in commands)
    wakeup = crossings.command("one", "wakeup")
    assert wakeup[wakeup.index("--at") + 1] == "code=7,0"
    assert "--at" not in crossings.command("one", "bias")


def test_block_benches_that_probe_inside_the_core_run_on_the_schematic():
    assert "--schematic" in crossings.command("one", "core_op")
    assert "--schematic" not in crossings.command("one", "wakeup")


def test_more_than_eight_jobs_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["run", "--jobs", "9"])


def test_unfinished_run_fails(tmp_path):
    (tmp_path / "plan.json").write_text(json.dumps({"crossings": ["ss_wcs_1v08_85c"], "jobs": 2}))
    assert crossings.main(["report", "--out", str(tmp_path), "--doc", str(tmp_path / "crossings.rst")]) == 1
    assert not (tmp_path / "crossings.rst").exists()


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "plan.json").write_text(json.dumps({"crossings": ["ss_wcs_1v08_85c"], "jobs": 2, "seconds": 1.0}))
    folder = tmp_path / "ss_wcs_1v08_85c"
    folder.mkdir()
    (folder / "bias.record.json").write_text(json.dumps({"command": "signoff sim", "seconds": 1.0, "exit": 0}))
    with pytest.raises(RecordError, match="no run folders of bench bias"):
        crossings.collect(tmp_path)


def test_run_without_figures_fails(tmp_path):
    (tmp_path / "plan.json").write_text(json.dumps({"crossings": ["ss_wcs_1v08_85c"], "jobs": 2, "seconds": 1.0}))
    folder = tmp_path / "ss_wcs_1v08_85c"
    place = folder / "bias" / "spec" / "bias" / "ss_wcs_1v08_85c"
    place.mkdir(parents=True)
    (place / "run.log").write_text("ngspice ran, and printed nothing\n")
    (folder / "bias.record.json").write_text(json.dumps({"command": "signoff sim", "seconds": 1.0, "exit": 0}))
    with pytest.raises(RecordError, match="no figure printed"):
        crossings.collect(tmp_path)


def test_run_moved_off_its_corner_is_read_apart(tmp_path):
    bench = tmp_path / "spec" / "ac"
    for name, value in (("ss_cold_code_7.0", 46.0), ("ss_cold_code_7.0_temp_85_vdd_1.08", 39.0)):
        (bench / name).mkdir(parents=True)
        (bench / name / "run.log").write_text(f"bw_mhz = {value}\n")
    runs = {run.moved: run for run in read_runs(tmp_path, "ac")}
    assert set(runs) == {"", "_temp_85_vdd_1.08"}
    assert runs[""].figures["bw_mhz"] == 46.0 and runs[""].code == 7
    assert runs["_temp_85_vdd_1.08"].figures["bw_mhz"] == 39.0 and runs["_temp_85_vdd_1.08"].corner == "ss_cold"
