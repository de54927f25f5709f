import json
import math
import statistics

import pytest

from conftest import ROOT
from frivga import mc
from frivga.records import RecordError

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


def records(out):
    gain = mc.Sweep("gain", "tt", (7,), len(GAIN_ERRORS))
    wakeup = mc.Sweep("wakeup", "tt", (7,), len(WAKEUP))
    gain_seeds = mc.seeds(SEED, gain.samples)
    sigma = statistics.stdev(GAIN_ERRORS)
    runs = {"tt_code_7.0": {"gain_1mhz": 18.02, "error_db": 0.02}}
    runs |= {f"tt_code_7.0_sample_{seed}": {"gain_1mhz": 18 + error, "error_db": error}
             for seed, error in zip(gain_seeds, GAIN_ERRORS)}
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
    return next(entry for entry in result["figures"] if entry[0].bench == bench and entry[2] == name)


def test_seeds_follow_the_seed_option():
    assert mc.seeds(0, 3) == [1, 2, 3]
    assert mc.seeds(1, 2) == [10001, 10002]


def test_full_and_small_plans():
    full = mc.plan()
    assert [(sweep.name, sweep.samples) for sweep in full] == [
        ("gain_tt", 200), ("gain_ss_cold", 200), ("startup_tt", 200), ("startup_ss_cold", 200),
        ("wakeup_tt", 200), ("wakeup_ss_cold", 200), ("loop_dm_ss_cold", 50), ("hd3_ss_cold", 50)]
    assert next(sweep for sweep in full if sweep.name == "wakeup_ss_cold").codes == (3, 7)
    small = mc.plan(4, "tt")
    assert [sweep.name for sweep in small] == ["gain_tt", "startup_tt", "wakeup_tt", "loop_dm_tt", "hd3_tt"]
    assert {sweep.samples for sweep in small} == {4}
    assert next(sweep for sweep in small if sweep.name == "wakeup_tt").codes == (3, 7)


def test_mean_sigma_and_worst(tmp_path):
    gain_seeds = records(tmp_path)
    result = mc.collect(tmp_path, ROOT)
    sweep, code, name, nominal, count, (mean, sigma, least, greatest, empty), worst = figure(result, "gain", "error_db")
    assert (code, nominal, count, empty) == (7, 0.02, 5, 0)
    assert mean == pytest.approx(0.09)
    assert sigma == pytest.approx(statistics.stdev(GAIN_ERRORS))
    assert (least, greatest) == (0.01, 0.35)
    assert worst[0] == 0.35 and worst[1] == gain_seeds[-1] and worst[2].name == "gain_error"

    failing = [(entry[1].seed, entry[2], entry[4].name) for entry in result["failing"] if entry[0].bench == "gain"]
    assert failing == [(gain_seeds[-1], "error_db", "gain_error")]

    (_, _, row, sigma, quoted), = result["sigma"]
    assert row.name == "gain_mismatch"
    assert sigma == pytest.approx(quoted)


def test_wakeup_samples_are_told_apart(tmp_path):
    records(tmp_path)
    result = mc.collect(tmp_path, ROOT)
    seeds = dict(zip(WAKEUP, mc.seeds(SEED, len(WAKEUP))))
    assert [sample.seed for _, sample in result["off_band"]] == [seeds["offset"]]
    assert [sample.seed for _, sample in result["unsettled"]] == [seeds["ringing"]]
    causes = {entry[1].seed: entry[5] for entry in result["failing"] if entry[2] == "settle_ns"}
    assert causes == {seeds["offset"]: "final value off band", seeds["ringing"]: "never settles", seeds["slow"]: "",
                      seeds["good"]: ""}
    mean, sigma = figure(result, "wakeup", "settle_ns")[5][:2]
    assert mean == pytest.approx(100) and sigma == pytest.approx(statistics.stdev([80, 120]))
    assert figure(result, "wakeup", "settle_ns")[5][4] == 2


def test_report_writes_every_failing_sample(tmp_path, monkeypatch):
    gain_seeds = records(tmp_path)
    monkeypatch.chdir(ROOT)
    doc = tmp_path / "mc.rst"
    code = mc.main(["report", "--out", str(tmp_path), "--doc", str(doc), "--images", str(tmp_path / "img")])
    assert code == 0
    text = doc.read_text()
    assert text.startswith(".. Generated by make mc")
    assert f"seed {gain_seeds[-1]}" in text
    for name in ("mc_gain_error_h3.png", "mc_wakeup_final_dm.png", "mc_wakeup_final_cm.png"):
        assert (tmp_path / "img" / name).stat().st_size > 1000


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


def test_wakeup_set_plans_the_wakeup_sweeps_only():
    chosen = mc.plan(2, None, mc.bench_set("wakeup"))
    assert [(sweep.name, sweep.codes, sweep.samples) for sweep in chosen] == [
        ("wakeup_tt", (7,), 2), ("wakeup_ss_cold", (3, 7), 2)]
    for wrong in ("", "wakeup,nothing", "sim"):
        with pytest.raises(Exception):
            mc.bench_set(wrong)


def test_report_names_the_commit_and_every_wakeup_sample(tmp_path, monkeypatch):
    records(tmp_path)
    monkeypatch.chdir(ROOT)
    doc = tmp_path / "mc.rst"
    assert mc.main(["report", "--out", str(tmp_path), "--doc", str(doc), "--images", str(tmp_path / "img")]) == 0
    text = doc.read_text()
    assert "     - abc1234\n" in text
    assert "a sample that misses a row leaves its exit code at 0" in text
    samples = text[text.index("Wake-up samples"):text.index("Histograms")]
    good = mc.seeds(SEED, len(WAKEUP))[0]
    assert (f"   * - wakeup_tt\n     - H3\n     - seed {good}\n     - 80\n     - 80\n     - 0.201\n     - 0.448\n"
            f"     - no value\n     - 0.312\n     - 0.538\n") in samples
    assert samples.count("   * - wakeup_tt") == len(WAKEUP)


def test_record_without_commit_fails(tmp_path):
    records(tmp_path)
    path = tmp_path / "wakeup_tt.record.json"
    path.write_text(json.dumps({key: value for key, value in json.loads(path.read_text()).items() if key != "commit"}))
    with pytest.raises(RecordError, match="no commit"):
        mc.collect(tmp_path, ROOT)


def test_set_run_keeps_the_other_sweeps(tmp_path, monkeypatch):
    records(tmp_path)
    ran = []

    class Done:
        returncode = 0

    def fake(argv, **options):
        if argv[0] == "git":
            return type("Out", (), {"stdout": "def5678\n" if "rev-parse" in argv else ""})()
        ran.append(argv)
        return Done()

    monkeypatch.setattr(mc.subprocess, "run", fake)
    assert mc.main(["run", "--set", "wakeup", "--samples", "2", "--seed", "5", "--cores", "2",
                    "--out", str(tmp_path)]) == 0
    assert [argv[argv.index("--out") + 1] for argv in ran] == [str(tmp_path / "wakeup_tt"),
                                                              str(tmp_path / "wakeup_ss_cold")]
    plan = json.loads((tmp_path / "plan.json").read_text())
    assert [(entry["bench"], entry["corner"], entry["seed"]) for entry in plan["sweeps"]] == [
        ("gain", "tt", SEED), ("wakeup", "tt", 5), ("wakeup", "ss_cold", 5)]
    assert json.loads((tmp_path / "gain_tt.record.json").read_text())["commit"] == "abc1234"
    assert json.loads((tmp_path / "wakeup_tt.record.json").read_text())["commit"] == "def5678"
