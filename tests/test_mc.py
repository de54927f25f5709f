import json
import math
import statistics

import pytest

from conftest import ROOT
from frivga import mc
from frivga.records import RecordError
from frivga.rst import section, table

GAIN_ERRORS = [0.01, 0.02, 0.03, 0.04, 0.35]
WAKEUP = {
    "good": {"settle_ns": 80.0, "settle_own_ns": 80.0, "final_cm": 0.448, "final_dm": 0.201, "cm_min": 0.312,
             "cm_max": 0.538, "out_min": 0.211},
    "offset": {"settle_ns": math.nan, "settle_own_ns": 60.0, "final_cm": 0.449, "final_dm": 0.21},
    "ringing": {"settle_ns": math.nan, "settle_own_ns": math.nan, "final_cm": 0.45, "final_dm": 0.2},
    "slow": {"settle_ns": 120.0, "settle_own_ns": 120.0, "final_cm": 0.45, "final_dm": 0.2},
}
SEED = 3


def sweep_record(out, sweep, values, runs, log):
    folder = out / sweep.name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    for point, figures in runs.items():
        place = folder / sweep.bench / point
        place.mkdir(parents=True)
        (place / log).write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    (out / f"{sweep.name}.record.json").write_text(json.dumps({"command": "signoff sim", "seconds": 12.0,
                                                               "exit": 0, "cores": 2, "commit": "abc1234"}))


def records(out, errors=GAIN_ERRORS):
    gain = mc.Sweep("gain", "tt", (7,), len(errors))
    wakeup = mc.Sweep("wakeup", "tt", (7,), len(WAKEUP))
    gain_seeds = mc.seeds(SEED, gain.samples)
    sigma = statistics.stdev(value for value in errors if math.isfinite(value))
    runs = {"tt_code_7.0": {"gain_1mhz": 18.02, "error_db": 0.02}}
    runs |= {f"tt_code_7.0_sample_{seed}": {"gain_1mhz": 18 + error, "error_db": error}
             for seed, error in zip(gain_seeds, errors)}
    sweep_record(out, gain, ["gain_error,tt code=7.0,0.02,dB,schematic",
                             f'gain_mismatch,"tt code=7.0, sigma of 5 samples",{sigma!r},dB,schematic'], runs, "run.log")
    runs = {"tt_code_7.0": WAKEUP["good"]}
    runs |= {f"tt_code_7.0_sample_{seed}": figures for seed, figures in zip(mc.seeds(SEED, wakeup.samples),
                                                                           WAKEUP.values())}
    sweep_record(out, wakeup, ["wakeup,tt code=7.0,80,ns,schematic"], runs, "post.log")
    (out / "plan.json").write_text(json.dumps({"seed": SEED, "cores": 2, "sweeps": [
        {"bench": sweep.bench, "corner": sweep.corner, "codes": list(sweep.codes), "samples": sweep.samples}
        for sweep in (gain, wakeup)]}))
    return gain_seeds


def figure(result, bench, name):
    return next(entry for entry in result["figures"] if entry.sweep.bench == bench and entry.name == name)


def judged(result, bench, row):
    return next(entry for entry in result["judged"] if entry.sweep.bench == bench and entry.row.name == row)


def report(tmp_path, monkeypatch, *options):
    monkeypatch.chdir(ROOT)
    doc = tmp_path / "mc.rst"
    assert mc.main(["report", "--out", str(tmp_path), "--doc", str(doc), "--images", str(tmp_path / "img"),
                    *options]) == 0
    return doc.read_text()


def test_seeds_follow_the_seed_option():
    assert mc.seeds(0, 3) == [1, 2, 3]
    assert mc.seeds(1, 2) == [10001, 10002]


def test_full_and_small_plans():
    full = mc.plan()
    assert [(sweep.name, sweep.codes, sweep.samples) for sweep in full] == [
        ("gain_tt", mc.ALL_CODES, 200), ("gain_ss_cold", mc.ALL_CODES, 200), ("startup_tt", (7,), 200),
        ("startup_ss_cold", (7,), 200), ("wakeup_ss_cold", (3, 7), 100), ("burst_ss_cold", (7,), 100),
        ("loop_dm_ss_cold", (4,), 50), ("hd3_ss_cold", (7,), 50)]
    small = mc.plan(4, "tt")
    assert [sweep.name for sweep in small] == ["gain_tt", "startup_tt", "wakeup_tt", "burst_tt", "loop_dm_tt",
                                               "hd3_tt"]
    assert {sweep.samples for sweep in small} == {4}


def test_wakeup_set_plans_wakeup_and_burst():
    chosen = mc.plan(None, None, mc.bench_set("wakeup"))
    assert [(sweep.name, sweep.codes, sweep.samples) for sweep in chosen] == [
        ("wakeup_ss_cold", (3, 7), 100), ("burst_ss_cold", (7,), 100)]
    alone = mc.plan(2, None, mc.bench_set("wakeup"), mc.bench_list("wakeup"))
    assert [(sweep.name, sweep.samples) for sweep in alone] == [("wakeup_ss_cold", 2)]
    for wrong in ("", "wakeup,nothing", "sim", "burst"):
        with pytest.raises(Exception):
            mc.bench_set(wrong)
    with pytest.raises(Exception):
        mc.bench_list("sim")


def test_mean_sigma_and_worst(tmp_path):
    gain_seeds = records(tmp_path)
    result = mc.collect(tmp_path, ROOT)
    entry = figure(result, "gain", "error_db")
    assert (entry.code, entry.nominal, entry.run, entry.valued) == (7, 0.02, 5, 5)
    assert entry.mean == pytest.approx(0.09)
    assert entry.sigma == pytest.approx(statistics.stdev(GAIN_ERRORS))
    assert (entry.least, entry.greatest) == (0.01, 0.35)

    row = judged(result, "gain", "gain_error")
    assert row.failing == 1
    assert [(value, seed) for value, seed, _ in row.worst] == [
        (0.35, gain_seeds[4]), (0.04, gain_seeds[3]), (0.03, gain_seeds[2]), (0.02, gain_seeds[1]),
        (0.01, gain_seeds[0])]

    (_, _, row, sigma, quoted), = result["sigma"]
    assert row.name == "gain_mismatch"
    assert sigma == pytest.approx(quoted)


ERRORS = [0.01, 0.35, -0.2, 0.05, 0.25, -0.29, math.nan, 0.1]
WORST_ERRORS = [0.35, -0.29, 0.25, -0.2]


@pytest.mark.parametrize("errors", [ERRORS, ERRORS[::-1]])
def test_five_worst_in_either_order(tmp_path, errors):
    gain_seeds = records(tmp_path, errors)
    result = mc.collect(tmp_path, ROOT)
    row = judged(result, "gain", "gain_error")
    assert len(row.worst) == 5
    assert math.isnan(row.worst[0][0]) and row.worst[0][1] == gain_seeds[errors.index(next(
        value for value in errors if math.isnan(value)))]
    assert [value for value, _, _ in row.worst[1:]] == WORST_ERRORS
    assert [seed for _, seed, _ in row.worst[1:]] == [gain_seeds[errors.index(value)] for value in WORST_ERRORS]
    assert row.failing == 2

    entry = figure(result, "gain", "error_db")
    assert (entry.run, entry.valued, entry.least, entry.greatest) == (8, 7, -0.29, 0.35)


def test_wakeup_samples_are_told_apart(tmp_path):
    records(tmp_path)
    result = mc.collect(tmp_path, ROOT)
    seeds = dict(zip(WAKEUP, mc.seeds(SEED, len(WAKEUP))))
    (settling,) = result["settling"]
    assert (settling.run, settling.off_band, settling.unsettled) == (4, 1, 1)
    row = judged(result, "wakeup", "wakeup")
    assert row.failing == 3
    assert [(seed, cause) for _, seed, cause in row.worst] == [
        (seeds["offset"], "final value off band"), (seeds["ringing"], "never settles"), (seeds["slow"], ""),
        (seeds["good"], "")]
    entry = figure(result, "wakeup", "settle_ns")
    assert entry.mean == pytest.approx(100) and entry.sigma == pytest.approx(statistics.stdev([80, 120]))
    assert (entry.run, entry.valued) == (4, 2)


def test_row_whose_figure_no_sample_prints_fails_every_sample(tmp_path):
    records(tmp_path)
    result = mc.collect(tmp_path, ROOT)
    row = judged(result, "wakeup", "wakeup_cm_drop")
    assert row.failing == len(WAKEUP)
    assert figure(result, "wakeup", "cm_drop").valued == 0


def test_report_gives_counts_worst_and_one_line_a_sample(tmp_path, monkeypatch):
    gain_seeds = records(tmp_path)
    text = report(tmp_path, monkeypatch)
    assert text.startswith(".. Generated by make mc")
    assert "     - abc1234\n" in text
    assert "a sample that misses a row leaves its exit code at 0" in text
    rows = text[text.index("\nRows\n"):text.index("\nSigma rows\n")]
    assert (f"     - gain_error (locked)\n     - error_db\n     - -0.3 to 0.3 dB\n     - 1 of 5\n"
            f"     - 0.35 (seed {gain_seeds[4]}), 0.04 (seed {gain_seeds[3]}),") in rows

    samples = text[text.index("\nSamples\n"):text.index("\nHistograms\n")]
    good = mc.seeds(SEED, len(WAKEUP))[0]
    assert f"\n   wakeup_tt, H3, {good}, 80, 80, 0.201, 0.448, no value, 0.312, 0.538, no value, " in samples
    assert samples.count("\n   wakeup_tt, ") == len(WAKEUP)
    for name in ("mc_gain_error_h3.png", "mc_wakeup_final_dm.png", "mc_wakeup_final_cm.png"):
        assert (tmp_path / "img" / name).stat().st_size > 1000


def test_set_report_holds_its_own_sweeps(tmp_path, monkeypatch):
    records(tmp_path)
    text = report(tmp_path, monkeypatch, "--set", "wakeup")
    assert "   * - wakeup_tt\n" in text and "   * - gain_tt\n" not in text
    assert not (tmp_path / "img" / "mc_gain_error_h3.png").exists()


def test_burst_is_judged_as_the_wakeup(tmp_path, monkeypatch):
    records(tmp_path)
    burst = mc.Sweep("burst", "tt", (7,), len(WAKEUP))
    runs = {"tt_code_7.0": WAKEUP["good"]}
    runs |= {f"tt_code_7.0_sample_{seed}": figures for seed, figures in zip(mc.seeds(SEED, burst.samples),
                                                                           WAKEUP.values())}
    sweep_record(tmp_path, burst, ["output_cm_dc,tt code=7.0,0.448,V,schematic"], runs, "post.log")
    plan = json.loads((tmp_path / "plan.json").read_text())
    plan["sweeps"].append({"bench": "burst", "corner": "tt", "codes": [7], "samples": burst.samples})
    (tmp_path / "plan.json").write_text(json.dumps(plan))

    result = mc.collect(tmp_path, ROOT, ["wakeup"])
    assert [sweep.name for sweep, _ in result["sweeps"]] == ["wakeup_tt", "burst_tt"]
    settling = [(entry.sweep.bench, entry.off_band, entry.unsettled) for entry in result["settling"]]
    assert settling == [("wakeup", 1, 1), ("burst", 1, 1)]
    text = report(tmp_path, monkeypatch, "--set", "wakeup")
    assert text.count("\n   burst_tt, H3, ") == len(WAKEUP)
    assert (tmp_path / "img" / "mc_burst_final_dm.png").stat().st_size > 1000


def test_histogram_marks_the_row_or_else_the_band():
    rows = mc.spec_rows(mc.CONFIG, ROOT)
    assert mc.histogram_limits(rows, "gain", "error_db", ["tt"]) == [("gain_error limits", -0.3, 0.3)]
    assert mc.histogram_limits(rows, "wakeup", "final_cm", ["ss_cold"]) == [("output_cm_dc limits", 0.4455, 0.4545)]
    (name, low, high), = mc.histogram_limits(rows, "wakeup", "final_dm", ["ss_cold"])
    assert (low, high) == (pytest.approx(0.196), pytest.approx(0.204))


# records that must fail

def test_missing_values_file_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "gain_tt" / "spec" / "values.csv").unlink()
    with pytest.raises(RecordError, match="no such file"):
        mc.collect(tmp_path, ROOT)


@pytest.mark.parametrize("text", ["row,where,value\n", "row,where,value,unit,netlist\ngain_error,tt,abc,dB,schematic\n",
                                  "row,where,value,unit,netlist\ngain_error,tt,0.1\n"])
def test_garbled_values_file_fails(tmp_path, text):
    records(tmp_path)
    (tmp_path / "gain_tt" / "spec" / "values.csv").write_text(text)
    with pytest.raises(RecordError):
        mc.collect(tmp_path, ROOT)


def test_missing_sample_fails(tmp_path):
    gain_seeds = records(tmp_path)
    folder = tmp_path / "gain_tt" / "spec" / "gain" / f"tt_code_7.0_sample_{gain_seeds[2]}"
    (folder / "run.log").unlink()
    folder.rmdir()
    with pytest.raises(RecordError, match=f"sample {gain_seeds[2]}"):
        mc.collect(tmp_path, ROOT)


def test_missing_log_fails(tmp_path):
    gain_seeds = records(tmp_path)
    (tmp_path / "gain_tt" / "spec" / "gain" / f"tt_code_7.0_sample_{gain_seeds[0]}" / "run.log").unlink()
    with pytest.raises(RecordError, match="no run.log"):
        mc.collect(tmp_path, ROOT)


def test_unfinished_sweep_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "wakeup_tt.record.json").unlink()
    assert mc.main(["report", "--out", str(tmp_path), "--doc", str(tmp_path / "mc.rst")]) == 1
    assert not (tmp_path / "mc.rst").exists()


def test_garbled_plan_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "plan.json").write_text('{"seed": 3, "sweeps": [{"bench": "gain"}]}')
    with pytest.raises(RecordError, match="garbled"):
        mc.collect(tmp_path, ROOT)


def test_record_without_commit_fails(tmp_path):
    records(tmp_path)
    path = tmp_path / "wakeup_tt.record.json"
    path.write_text(json.dumps({key: value for key, value in json.loads(path.read_text()).items() if key != "commit"}))
    with pytest.raises(RecordError, match="no commit"):
        mc.collect(tmp_path, ROOT)


def test_oversized_record_is_not_written(tmp_path, monkeypatch):
    records(tmp_path)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(mc, "RECORD_LIMIT", 2000)
    doc = tmp_path / "mc.rst"
    assert mc.main(["report", "--out", str(tmp_path), "--doc", str(doc), "--images", str(tmp_path / "img")]) == 1
    assert not doc.exists()


# running

def fake_runs(monkeypatch):
    ran = []

    class Done:
        returncode = 0

    def fake(argv, **options):
        if argv[0] == "git":
            return type("Out", (), {"stdout": "def5678\n" if "rev-parse" in argv else ""})()
        ran.append(argv)
        return Done()

    monkeypatch.setattr(mc.subprocess, "run", fake)
    return ran


def test_set_run_keeps_the_other_sweeps(tmp_path, monkeypatch):
    records(tmp_path)
    ran = fake_runs(monkeypatch)
    monkeypatch.setattr(mc, "configured_benches", lambda: {"gain", "wakeup", "burst"})
    assert mc.main(["run", "--set", "wakeup", "--samples", "2", "--seed", "5", "--cores", "2",
                    "--out", str(tmp_path)]) == 0
    assert [argv[argv.index("--out") + 1] for argv in ran] == [str(tmp_path / "wakeup_ss_cold"),
                                                              str(tmp_path / "burst_ss_cold")]
    plan = json.loads((tmp_path / "plan.json").read_text())
    assert [(entry["bench"], entry["corner"], entry["seed"]) for entry in plan["sweeps"]] == [
        ("gain", "tt", SEED), ("wakeup", "tt", SEED), ("wakeup", "ss_cold", 5), ("burst", "ss_cold", 5)]
    assert json.loads((tmp_path / "gain_tt.record.json").read_text())["commit"] == "abc1234"
    assert json.loads((tmp_path / "wakeup_ss_cold.record.json").read_text())["commit"] == "def5678"


def test_bench_missing_from_the_configuration_stops_the_run(tmp_path, monkeypatch, capsys):
    ran = fake_runs(monkeypatch)
    monkeypatch.setattr(mc, "configured_benches", lambda: {"gain", "wakeup"})
    assert mc.main(["run", "--set", "wakeup", "--samples", "2", "--cores", "2", "--out", str(tmp_path)]) == 1
    assert ran == []
    assert "holds no bench burst" in capsys.readouterr().err
    assert not (tmp_path / "plan.json").exists()

    assert mc.main(["run", "--set", "wakeup", "--benches", "wakeup", "--samples", "2", "--cores", "2",
                    "--out", str(tmp_path)]) == 0
    assert [argv[3] for argv in ran] == ["wakeup"]


def test_configured_benches_follow_includes(tmp_path):
    (tmp_path / "main.toml").write_text('include = "more.toml"\n[[bench]]\nname = "wakeup"\n')
    (tmp_path / "more.toml").write_text('[[bench]]\nname = "burst"\n')
    assert mc.configured_benches("main.toml", tmp_path) == {"wakeup", "burst"}
    assert {"gain", "wakeup", "startup"} <= mc.configured_benches(root=ROOT)
    (tmp_path / "more.toml").write_text("[[bench]\n")
    with pytest.raises(RecordError):
        mc.configured_benches("main.toml", tmp_path)


# records of the earlier format, read back

def earlier_record(failing=None, figures=None):
    command = ("``signoff sim signoff/frivga.toml {} --corner tt --samples 200 --seed 1 --at code=7 -j 8 "
               "--out build/mc/{}_tt``")
    sweeps = [[name + "_tt", command.format(name, name), "200", "10001 to 10200", "500 s", "8", "0"]
              for name in ("gain", "startup")]
    figures = figures or [
        ["gain_tt", "H3", "error_db", "0.02", "200 of 200", "0.03", "0.01", "-0.05", "0.12",
         "0.12 (seed 10007, gain_error)"],
        ["gain_tt", "H3", "gain_1mhz", "18.02", "200 of 200", "18.03", "0.01", "17.95", "18.12", "no row"],
        ["startup_tt", "H3", "settle_ns", "300", "196 of 200", "310", "12", "290", "340",
         "no value (seed 10004, startup)"]]
    failing = failing if failing is not None else [
        ["startup_tt", "H3", f"seed {seed}", "settle_ns", "no value", "startup (locked)", "at most 1000 ns", cause]
        for seed, cause in ((10004, "final value off band"), (10009, "final value off band"),
                            (10010, "never settles"), (10150, "final value off band"))]
    off_band = [["startup_tt", "H3", f"seed {seed}", "209", "+4.5%", "450", "+0.0%", "70"]
                for seed in (10004, 10009, 10150)]
    unsettled = [["startup_tt", "H3", "seed 10010", "200", "450", "no value", "no value"]]
    return "\n".join([
        ".. Generated by make mc\n", "Mismatch sweeps\n===============\n", "An earlier plan.\n",
        section("Sweeps", table(["Sweep", "Command", "Samples", "Seeds", "Wall time", "Cores", "Exit code"], sweeps)),
        section("Figures", "Over the samples.\n\n" + table(["Sweep", "Code", "Figure", "Nominal", "Samples", "Mean",
                                                              "Sigma", "Least", "Greatest", "Worst"], figures)),
        section("Sigma rows", table(["Sweep", "Code", "Row", "Limit", "Sigma", "In values.csv", "Status"],
                                    [["gain_tt", "H3", "gain_mismatch", "at most 0.0666 dB", "0.01", "0.01", "met"]])),
        section("Failing samples", table(["Sweep", "Code", "Sample", "Figure", "Value", "Row", "Limit", "Cause"],
                                         failing) if failing else "No sample misses the limit of a row.\n"),
        section("Final values off their band", table(["Sweep", "Code", "Sample", "final_dm (mV)", "Off 200 mV",
                                                      "final_cm (mV)", "Off vocm", "settle_own_ns"], off_band)),
        section("Samples that never settle", table(["Sweep", "Code", "Sample", "final_dm (mV)", "final_cm (mV)",
                                                    "settle_ns", "settle_own_ns"], unsettled)),
        section("Histograms", ".. figure:: img/mc_gain_error_h3.png\n\n   error_db at H3 from gain_tt.\n")])


def test_earlier_record_is_read_back():
    result, pictures = mc.read_record(earlier_record(), "7ec1b29", ROOT)
    assert [(sweep.name, sweep.codes, record["commit"], record["seed"], record["seconds"])
            for sweep, record in result["sweeps"]] == [("gain_tt", (7,), "7ec1b29", 1, 500),
                                                      ("startup_tt", (7,), "7ec1b29", 1, 500)]
    settle = figure(result, "startup", "settle_ns")
    assert (settle.run, settle.valued, settle.mean, settle.sigma, settle.least, settle.greatest) == (
        200, 196, 310, 12, 290, 340)

    startup = judged(result, "startup", "startup")
    assert startup.failing == 4
    assert [(seed, cause) for _, seed, cause in startup.worst] == [
        (10004, "final value off band"), (10009, "final value off band"), (10010, "never settles"),
        (10150, "final value off band")]
    gain = judged(result, "gain", "gain_error")
    assert (gain.failing, gain.worst) == (0, [(0.12, 10007, "")])
    assert [(sweep.name, code, row.name, sigma) for sweep, code, row, sigma, _ in result["sigma"]] == [
        ("gain_tt", 7, "gain_mismatch", 0.01)]
    (settling,) = result["settling"]
    assert (settling.sweep.name, settling.run, settling.off_band, settling.unsettled) == ("startup_tt", 200, 3, 1)
    assert pictures == [("img/mc_gain_error_h3.png", "error_db at H3 from gain_tt.")]


def test_read_back_keeps_the_five_worst_in_either_order():
    lines = [["gain_tt", "H3", f"seed {seed}", "error_db", value, "gain_error (locked)", "-0.3 to 0.3 dB",
              "outside the limit"]
             for seed, value in ((10001, "0.31"), (10002, "-0.45"), (10003, "0.5"), (10004, "-0.32"),
                                 (10005, "0.4"), (10006, "-0.35"), (10007, "no value"))]
    figures = [["gain_tt", "H3", "error_db", "0.02", "199 of 200", "0.03", "0.1", "-0.45", "0.5",
                "no value (seed 10007, gain_error)"]]
    for order in (lines, lines[::-1]):
        result, _ = mc.read_record(earlier_record(order, figures), "7ec1b29", ROOT)
        row = judged(result, "gain", "gain_error")
        assert row.failing == 7
        assert [seed for _, seed, _ in row.worst] == [10007, 10003, 10002, 10005, 10006]


def test_earlier_record_is_converted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    source = tmp_path / "earlier.rst"
    source.write_text(earlier_record())
    (tmp_path / "img").mkdir()
    (tmp_path / "img" / "mc_gain_error_h3.png").write_bytes(b"png")
    doc = tmp_path / "mc.rst"
    assert mc.main(["convert", "--commit", "7ec1b29", "--record", str(source), "--doc", str(doc),
                    "--lead", "doc/src/mc_7ec1b29_lead.rst"]) == 0
    text = doc.read_text()
    assert text.startswith(".. Generated by python -m frivga.mc convert --commit 7ec1b29")
    assert "     - 7ec1b29\n" in text
    assert "     - 4 of 200\n     - no value (seed 10004, final value off band), " in text
    assert "error_db at H3 from gain_tt. Drawn by make mc on commit 7ec1b29." in text

    (tmp_path / "img" / "mc_gain_error_h3.png").unlink()
    assert mc.main(["convert", "--commit", "7ec1b29", "--record", str(source), "--doc", str(doc),
                    "--lead", "doc/src/mc_7ec1b29_lead.rst"]) == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Failing samples\n---------------", "Failing\n-------"),
    lambda text: text.replace("     - at most 1000 ns\n", "     - at most 900 ns\n", 1),
    lambda text: text.replace("startup (locked)", "startup_gone", 1),
    lambda text: text.replace("     - 196 of 200\n", "     - 196\n"),
    lambda text: text.replace("     - 310\n", "     - fast\n"),
    lambda text: text.replace("     - 310\n", ""),
    lambda text: text.replace("seed 10009", "10009"),
    lambda text: text.replace("10001 to 10200", "10001 to 10300", 1),
    lambda text: text.replace("   * - startup_tt\n     - H3\n     - settle_ns", "   * - startup_tt\n     - H3\n"
                                                                                "     - settle_own_ns"),
])
def test_garbled_earlier_record_fails(change):
    with pytest.raises(RecordError):
        mc.read_record(change(earlier_record()), "7ec1b29", ROOT)


def test_new_record_is_not_read_as_an_earlier_one(tmp_path, monkeypatch):
    records(tmp_path)
    text = report(tmp_path, monkeypatch)
    with pytest.raises(RecordError):
        mc.read_record(text, "abc1234", ROOT)


def test_missing_earlier_record_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert mc.main(["convert", "--commit", "7ec1b29", "--record", str(tmp_path / "none.rst"), "--doc",
                    str(tmp_path / "mc.rst"), "--lead", "doc/src/mc_7ec1b29_lead.rst"]) == 1
    assert not (tmp_path / "mc.rst").exists()
