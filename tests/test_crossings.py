import json
from pathlib import Path

import pytest

from conftest import ROOT
from frivga import crossings
from frivga.records import RecordError, read_runs

SPECIFIED = {
    ("ss", 1.08, 85, "wcs"), ("ff", 1.08, 85, "bcs"), ("ff", 1.32, -20, "bcs"),
    ("ss", 1.08, -20, "bcs"), ("ss", 1.32, 85, "bcs"), ("ff", 1.08, -20, "wcs"), ("ff", 1.32, 85, "wcs"),
    ("sf", 1.08, -20, "typ"), ("fs", 1.08, -20, "typ"), ("ss", 1.32, -20, "wcs"),
    ("tt", 1.08, -20, "typ"), ("tt", 1.08, 85, "typ"), ("tt", 1.32, -20, "typ"), ("tt", 1.32, 85, "typ"),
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
    assert wakeup[wakeup.index("--at") + 1] == "code=0,1,2,3,4,5,6,7"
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


def fake_crossing(out, crossing, wakeup, burst=None):
    (out / "plan.json").write_text(json.dumps({"crossings": [crossing], "jobs": 2, "seconds": 10.0}))
    for bench, gap in crossings.runs():
        run = crossings.run_name(bench, gap)
        (out / crossing / f"{run}.record.json").parent.mkdir(parents=True, exist_ok=True)
        (out / crossing / f"{run}.record.json").write_text(json.dumps({"command": "signoff sim", "seconds": 1.0,
                                                                       "exit": 0}))
        for code in crossings.CODES[bench] or (None,):
            name = crossing if code is None else f"{crossing}_code_{code}.0"
            name += "" if gap is None else f"_gap_{gap}"
            place = out / crossing / run / "spec" / bench / name
            place.mkdir(parents=True)
            if bench == "wakeup":
                text = wakeup(code)
            elif bench == "burst" and burst:
                text = burst(code, gap)
            else:
                text = "figure_x = 1.5\n"
            (place / "run.log").write_text(text)


def test_wakeup_levels_stand_beside_the_wakeup_time(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    crossing = "ss_wcs_1v08_85c"

    # code 5 dips to 0.05 V on one output, every other code stays above 0.1 V
    def wakeup(code):
        return (f"settle_ns = {50 + 2 * code}\ncm_min = {0.3 + code / 100:.4g}\ncm_max = 0.52\nout_min = "
                f"{0.05 if code == 5 else 0.25}\nfinal_cm = 0.45\n")

    fake_crossing(tmp_path, crossing, wakeup)
    doc = tmp_path / "crossings.rst"
    missed = crossings.write(crossings.collect(tmp_path), doc, crossings.LEAD)
    text = doc.read_text()
    section = text[text.index("Bench wakeup"):text.index("Bench startup")]
    wide = section[:section.index("The other figures")]
    for code in range(8):
        settle = f"{50 + 2 * code}" + " (missed)" * (code > 5)
        line = (f"   * - {crossing}\n     - {crossings.code_name(code)}\n     - {settle}\n     - {0.3 + code / 100:.4g}\n"
                f"     - 0.52\n     - {'0.05 (missed)' if code == 5 else '0.25'}\n")
        assert line in wide
    assert "final_cm" in section[section.index("The other figures"):]
    assert {(row.name, code, value) for _, bench, code, name, value, row in missed if bench == "wakeup"} >= {
        ("wakeup_out_min", 5, 0.05), ("wakeup_60ns", 7, 64.0)}
    assert not any(bench == "wakeup" and name == "out_min" and code != 5 for _, bench, code, name, _, _ in missed)


def test_wakeup_and_loops_run_at_every_code_and_the_rail_at_l0():
    for bench in ("wakeup", "loop_dm", "loop_cm"):
        argv = crossings.command("one", bench)
        assert argv[argv.index("--at") + 1] == "code=0,1,2,3,4,5,6,7"
    rail = crossings.command("one", "rail")
    assert rail[rail.index("--at") + 1] == "code=0"


def test_burst_runs_at_each_gap_in_a_folder_of_its_own():
    found = [(bench, gap) for bench, gap in crossings.runs() if bench == "burst"]
    assert [gap for _, gap in found] == ["0.05u", "0.2u", "1u", "5u"]
    commands = [crossings.command("one", bench, gap=gap) for bench, gap in found]
    assert len({argv[argv.index("--out") + 1] for argv in commands}) == 4
    for argv, (_, gap) in zip(commands, found):
        sets = [argv[index + 1] for index, item in enumerate(argv) if item == "--at"]
        assert sets == ["code=3,7", f"gap={gap}"]
    assert "gap=" not in " ".join(crossings.command("one", "wakeup"))


def test_burst_figures_stand_with_their_gap(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    crossing = "ss_wcs_1v08_85c"

    # only the 5 us gap at H3 takes longer than 100 ns; only the 0.05 us gap at L3 dips below 0.1 V
    def burst(code, gap):
        settle = 120 if (gap, code) == ("5u", 7) else 60
        out_min = 0.04 if (gap, code) == ("0.05u", 3) else 0.2
        return f"settle_ns = {settle}\ncm_min = 0.4\ncm_max = 0.5\nout_min = {out_min}\ncm_drop = 0.05\n"

    fake_crossing(tmp_path, crossing, lambda code: "settle_ns = 50\nout_min = 0.2\n", burst)
    doc = tmp_path / "crossings.rst"
    missed = crossings.write(crossings.collect(tmp_path), doc, crossings.LEAD)
    text = doc.read_text()
    for gap in ("0.05 us", "0.2 us", "1 us", "5 us"):
        assert f"Bench burst at gap {gap}" in text
    late = text[text.index("Bench burst at gap 5 us"):text.index("Bench startup")]
    assert "--at gap=5u" in late
    assert f"   * - {crossing}\n     - H3\n     - 120 (missed)\n" in late
    assert f"   * - {crossing}\n     - L3\n     - 60\n" in late
    burst_missed = {(bench, code, name, row.name) for _, bench, code, name, _, row in missed if bench.startswith("burst")}
    assert burst_missed == {("burst at gap 5 us", 7, "settle_ns", "burst_100ns"),
                            ("burst at gap 0.05 us", 3, "out_min", "burst_out_min")}


def test_burst_run_without_its_gap_fails(tmp_path):
    crossing = "ss_wcs_1v08_85c"
    fake_crossing(tmp_path, crossing, lambda code: "settle_ns = 50\n")
    place = tmp_path / crossing / "burst_gap_1u" / "spec" / "burst"
    for code in (3, 7):
        (place / f"{crossing}_code_{code}.0_gap_1u").rename(place / f"{crossing}_code_{code}.0")
    with pytest.raises(RecordError, match="burst_gap_1u: no run of burst"):
        crossings.collect(tmp_path)


def test_every_crossing_of_a_run_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    first, second = "ss_wcs_1v08_85c", "ff_bcs_1v32_m20c"
    fake_crossing(tmp_path, first, lambda code: f"settle_ns = {50 + code}\nout_min = 0.2\n")
    fake_crossing(tmp_path, second, lambda code: f"settle_ns = {70 + code}\nout_min = 0.3\n")
    (tmp_path / "plan.json").write_text(json.dumps({"crossings": [first, second], "jobs": 2, "seconds": 10.0}))

    result = crossings.collect(tmp_path)
    values = dict((bench, found) for bench, gap, found, _ in result["benches"] if gap is None)
    assert values["wakeup"][(7, "settle_ns")] == {first: 57.0, second: 77.0}
    assert values["wakeup"][(0, "out_min")] == {first: 0.2, second: 0.3}
    assert values["ac"][(7, "figure_x")] == {first: 1.5, second: 1.5}


def test_picked_benches_get_their_own_folder_record_and_lead():
    assert crossings.places([]) == (crossings.OUT, Path("doc/crossings.rst"), crossings.LEAD)
    out, doc, lead = crossings.places(["loop_cm"])
    assert (str(out), str(doc), str(lead)) == ("build/crossings_loop_cm", "doc/crossings_loop_cm.rst",
                                               "doc/src/crossings_loop_cm_lead.rst")
    # named in the order of the benches, whatever the order given
    assert crossings.places(["loop_cm", "loop_dm"])[0] == crossings.places(["loop_dm", "loop_cm"])[0]
    with pytest.raises(RecordError, match="no bench loop_xx"):
        crossings.places(["loop_xx"])
    assert crossings.runs(["loop_cm"]) == [("loop_cm", None)]
    assert [gap for _, gap in crossings.runs(["burst"])] == ["0.05u", "0.2u", "1u", "5u"]


def fake_loop_cm(out, margins):
    (out / "plan.json").write_text(json.dumps({"crossings": list(margins), "benches": ["loop_cm"], "jobs": 2,
                                               "seconds": 10.0}))
    for crossing, margin in margins.items():
        (out / crossing).mkdir(parents=True)
        (out / crossing / "loop_cm.record.json").write_text(json.dumps({"command": "signoff sim", "seconds": 1.0,
                                                                        "exit": 0}))
        for code in range(8):
            place = out / crossing / "loop_cm" / "spec" / "loop_cm" / f"{crossing}_code_{code}.0"
            place.mkdir(parents=True)
            (place / "run.log").write_text(f"fc_mhz = 23.0\npm_deg = {margin + code}\n")


def test_run_of_one_bench_is_read_and_judged_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    # only the first crossing's L0 and L1 fall below the 50 deg of phase_margin_cm
    fake_loop_cm(tmp_path, {"ff_bcs_1v32_m20c": 48.5, "ss_wcs_1v08_85c": 61.0})
    result = crossings.collect(tmp_path)
    assert [bench for bench, _, _, _ in result["benches"]] == ["loop_cm"]
    lead = tmp_path / "lead.rst"
    lead.write_text("The common-mode loop at the crossings.\n")
    doc = tmp_path / "crossings_loop_cm.rst"
    missed = crossings.write(result, doc, lead)
    text = doc.read_text()
    assert "make crossings CROSSING_BENCHES=\"loop_cm\"" in text and "Bench wakeup" not in text
    assert "loop_cm at the corner crossings\n" in text
    assert {(crossing, code, value) for crossing, _, code, _, value, _ in missed} == {
        ("ff_bcs_1v32_m20c", 0, 48.5), ("ff_bcs_1v32_m20c", 1, 49.5)}


def test_report_of_other_benches_than_the_run_fails(tmp_path, capsys):
    fake_loop_cm(tmp_path, {"ff_bcs_1v32_m20c": 60.0})
    doc = tmp_path / "out.rst"
    assert crossings.main(["report", "--out", str(tmp_path), "--doc", str(doc), "--lead", str(tmp_path)]) == 1
    assert "picked benches ['loop_cm'], not all" in capsys.readouterr().err
    assert not doc.exists()
