"""Mismatch sweeps with fixed seeds through signoff sim, and their record in doc/mc.rst."""

import argparse
import json
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import benches, settle
from .records import RecordError, read_runs, read_values, spec_rows
from .rst import number, section, table

CONFIG = "signoff/frivga.toml"
OUT = Path("build/mc")
LEAD = Path("doc/src/mc_lead.rst")
ALL_CODES = tuple(range(8))
BANDS = {"wakeup": settle.FINAL_TOLERANCE, "startup": settle.BAND}
WAKEUP_SAMPLE_FIGURES = ("settle_ns", "settle_own_ns", "final_dm", "final_cm", "cm_pd", "cm_min", "cm_max", "cm_drop",
                         "cm_entered_min", "cm_entered_max", "out_min")
EXIT_CODES = ("signoff sim judges the rows on the nominal run of each code, and over the samples only the rows that "
              "have samples of their own (a sigma), so a sample that misses a row leaves its exit code at 0. It exits "
              "with 1 where the nominal run misses a row or gives a row no value, and the tables below judge every "
              "sample apart from it. Any other code means that signoff sim could not run, and it stops the sweeps.")


@dataclass(frozen=True)
class Sweep:
    bench: str
    corner: str
    codes: tuple
    samples: int

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


SWEEPS = [
    Sweep("gain", "tt", ALL_CODES, 200),
    Sweep("gain", "ss_cold", ALL_CODES, 200),
    Sweep("startup", "tt", (7,), 200),
    Sweep("startup", "ss_cold", (7,), 200),
    Sweep("wakeup", "tt", (7,), 200),
    Sweep("wakeup", "ss_cold", (3, 7), 200),
    Sweep("loop_dm", "ss_cold", (4,), 50),
    Sweep("hd3", "ss_cold", (7,), 50),
]


SETS = tuple(dict.fromkeys(sweep.bench for sweep in SWEEPS))


def plan(samples=None, corner=None, benches=None):
    chosen = []
    for sweep in SWEEPS:
        if benches and sweep.bench not in benches:
            continue
        sweep = Sweep(sweep.bench, corner or sweep.corner, sweep.codes, samples or sweep.samples)

        # one corner for all folds two sweeps of a bench into one with the codes of both
        same = [index for index, earlier in enumerate(chosen) if earlier.name == sweep.name]
        if same:
            earlier = chosen[same[0]]
            codes = tuple(sorted(set(earlier.codes) | set(sweep.codes)))
            chosen[same[0]] = Sweep(sweep.bench, sweep.corner, codes, max(earlier.samples, sweep.samples))
        else:
            chosen.append(sweep)
    return chosen


def seeds(seed, samples):
    # the seeds that signoff sim gives the samples of a row
    return [abs(seed) % 100_000 * 10_000 + sample + 1 for sample in range(samples)]


def command(sweep, seed, cores, out=OUT):
    return ["signoff", "sim", CONFIG, sweep.bench, "--corner", sweep.corner, "--samples", str(sweep.samples),
            "--seed", str(seed), "--at", "code=" + ",".join(map(str, sweep.codes)), "-j", str(cores),
            "--out", str(out / sweep.name)]


def code_name(code):
    return ("L" if code < 4 else "H") + str(code % 4)


def bench_set(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names or any(name not in SETS for name in names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of {', '.join(SETS)}")
    return names


def commit():
    """The commit that a sweep runs on, marked where the worktree holds changes to tracked files."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"the commit to record is unknown ({error})") from None
    return head.stdout.strip() + " with local changes" * bool(changes.stdout.strip())


# running

def earlier_sweeps(out, chosen):
    """Sweeps of an earlier run that this one leaves in place, each with its seed and its record."""
    try:
        settings = json.loads((out / "plan.json").read_text())
        entries = [entry | {"seed": entry.get("seed", settings["seed"])} for entry in settings["sweeps"]]
    except (OSError, json.JSONDecodeError, KeyError, TypeError):
        return []
    names = {sweep.name for sweep in chosen}
    return [entry for entry in entries if isinstance(entry, dict) and "bench" in entry and "corner" in entry
            and f"{entry['bench']}_{entry['corner']}" not in names
            and (out / f"{entry['bench']}_{entry['corner']}.record.json").is_file()]


def run(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = plan(arguments.samples, arguments.corner, arguments.set)
    revision = commit()

    # a run of some sets keeps the others' sweeps and records, so the report holds every sweep
    kept = earlier_sweeps(out, chosen) if arguments.set else []
    kept_names = {f"{entry['bench']}_{entry['corner']}" for entry in kept}
    for stale in out.glob("*.record.json"):
        if stale.name.removesuffix(".record.json") not in kept_names:
            stale.unlink()
    entries = kept + [asdict(sweep) | {"seed": arguments.seed} for sweep in chosen]
    (out / "plan.json").write_text(json.dumps({"seed": arguments.seed, "cores": arguments.cores, "sweeps": entries},
                                              indent=1))
    for sweep in chosen:
        argv = command(sweep, arguments.seed, arguments.cores, out)
        print(shlex.join(argv), flush=True)
        start = time.monotonic()
        with open(out / f"{sweep.name}.log", "w") as log:
            done = subprocess.run(argv, stdout=log, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - start
        print((out / f"{sweep.name}.log").read_text(), end="", flush=True)
        # Exit code 1 is a row that the nominal run misses or leaves without a value. A sample that misses a
        # row leaves signoff sim at 0, so the report judges every sample itself. Any other code stops the sweeps.
        if done.returncode not in (0, 1):
            print(f"mc: signoff sim stopped with exit code {done.returncode}; see {out / sweep.name}.log",
                  file=sys.stderr)
            return 1
        record = {"command": shlex.join(argv), "seconds": round(seconds, 1), "exit": done.returncode,
                  "cores": arguments.cores, "commit": revision, "seed": arguments.seed}
        (out / f"{sweep.name}.record.json").write_text(json.dumps(record, indent=1))
    return 0


# reading

@dataclass
class Sample:
    code: int
    seed: int | None
    figures: dict


def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def read_sweep(out, sweep, seed):
    """The nominal run and the samples of every code, each sample named by its seed."""
    folder = Path(out) / sweep.name
    values = read_values(folder / "spec" / "values.csv")
    found = {(run.code, run.seed): run for run in read_runs(folder, sweep.bench) 
             if run.corner == sweep.corner and not run.moved}
    nominal, samples = {}, {}
    for code in sweep.codes:
        if (code, None) not in found:
            raise RecordError(f"{folder}: no nominal run of {sweep.bench} at {sweep.corner}, code {code}")
        nominal[code] = found[code, None].figures
        missing = [number for number in seeds(seed, sweep.samples) if (code, number) not in found]
        if missing:
            raise RecordError(f"{folder}: no run of sample {missing[0]} at code {code}, "
                              f"{len(missing)} of {sweep.samples} missing")
        samples[code] = [Sample(code, number, found[code, number].figures) for number in seeds(seed, sweep.samples)]
    return values, nominal, samples


def finite(numbers):
    return [number for number in numbers if math.isfinite(number)]


def summary(numbers):
    """(mean, sigma, least, greatest, count without value) of the finite values."""
    good = finite(numbers)
    if not good:
        return math.nan, math.nan, math.nan, math.nan, len(numbers)
    sigma = statistics.stdev(good) if len(good) > 1 else math.nan
    return statistics.fmean(good), sigma, min(good), max(good), len(numbers) - len(good)


def band_offsets(sample):
    return (sample.figures.get("final_dm", math.nan) / benches.OUTPUT_DC - 1,
            sample.figures.get("final_cm", math.nan) / benches.VOCM - 1)


def settling_class(bench, sample):
    """'never settles', 'final value off band' or '' for a wakeup or startup sample."""
    if not math.isfinite(sample.figures.get("settle_own_ns", math.nan)):
        return "never settles"
    if any(not abs(offset) <= BANDS[bench] for offset in band_offsets(sample)):
        return "final value off band"
    return ""


def collect(out, root="."):
    out = Path(out)
    settings = load_json(out / "plan.json")
    try:
        seed = int(settings["seed"])
        chosen = [(Sweep(entry["bench"], entry["corner"], tuple(entry["codes"]), int(entry["samples"])),
                   int(entry.get("seed", seed))) for entry in settings["sweeps"]]
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{out / 'plan.json'}: garbled ({error!r})") from None
    rows = spec_rows(CONFIG, root)
    result = {"seed": seed, "sweeps": [], "samples": [], "figures": [], "sigma": [], "failing": [], "off_band": [],
              "unsettled": []}
    for sweep, sweep_seed in chosen:
        record = load_json(out / f"{sweep.name}.record.json")
        if "commit" not in record:
            raise RecordError(f"{out / sweep.name}.record.json: no commit, so the sweep cannot be named")
        record = record | {"seed": sweep_seed}
        values, nominal, samples = read_sweep(out, sweep, sweep_seed)
        result["sweeps"].append((sweep, record))
        result["samples"].append((sweep, samples))
        for code in sweep.codes:
            names = list(dict.fromkeys(name for sample in samples[code] for name in sample.figures))
            if not names:
                raise RecordError(f"{out / sweep.name}: no sample of code {code} printed a figure")
            for name in names:
                numbers = [sample.figures.get(name, math.nan) for sample in samples[code]]
                judged = [row for row in rows if row.bench == sweep.bench and row.quantity == name
                          and row.applies(code, sweep.corner)]
                worst = None
                for row in judged:
                    if row.statistic == "sigma":
                        sigma = summary(numbers)[1]
                        point = re.compile(rf"{re.escape(sweep.corner)} code={code}(\.0+)?, sigma of ")
                        quoted = [value for row_name, where, value, _ in values
                                  if row_name == row.name and point.match(where)]
                        result["sigma"].append((sweep, code, row, sigma, quoted[0] if quoted else math.nan))
                        continue
                    pairs = sorted(zip(numbers, samples[code]), key=lambda pair: row.margin(pair[0]))
                    if worst is None or row.margin(pairs[0][0]) < row.margin(worst[0]):
                        worst = (pairs[0][0], pairs[0][1].seed, row)
                    for number, sample in pairs:
                        if not row.holds(number):
                            cause = settling_class(sweep.bench, sample) if sweep.bench in BANDS else ""
                            result["failing"].append((sweep, sample, name, number, row, cause))
                result["figures"].append((sweep, code, name, nominal[code].get(name, math.nan), len(numbers),
                                          summary(numbers), worst))
            if sweep.bench in BANDS:
                for sample in samples[code]:
                    kind = settling_class(sweep.bench, sample)
                    if kind:
                        result["off_band" if kind == "final value off band" else "unsettled"].append((sweep, sample))
    return result


# writing

def sample_name(sample):
    return "nominal" if sample.seed is None else f"seed {sample.seed}"


def histograms(result, images):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    drawn = []
    # each histogram marks the limits of the row that judges its figure
    for file_name, bench, figure_name, label, scale, limits in (
            ("mc_gain_error_h3.png", "gain", "error_db", "gain error at H3 (dB)", 1,
             [("gain_error", -0.3, 0.3)]),
            ("mc_wakeup_final_dm.png", "wakeup", "final_dm", "final differential output at H3 (mV)", 1e3,
             [("wakeup final-value check", benches.OUTPUT_DC * (1 - BANDS["wakeup"]),
               benches.OUTPUT_DC * (1 + BANDS["wakeup"]))]),
            ("mc_wakeup_final_cm.png", "wakeup", "final_cm", "final common mode at H3 (mV)", 1e3,
             [("output_cm_dc", 0.4455, 0.4545)])):
        groups = [(sweep, record, [sample.figures.get(figure_name, math.nan) * scale
                                   for sample in samples.get(7, [])])
                  for (sweep, samples), (_, record) in zip(result["samples"], result["sweeps"]) if sweep.bench == bench]
        if not groups:
            continue
        groups = [(sweep, record, finite(numbers)) for sweep, record, numbers in groups]
        if not any(numbers for _, _, numbers in groups):
            raise RecordError(f"no {bench} sample at H3 has a value of {figure_name} to draw")
        figure, axes = pyplot.subplots(figsize=(4.5, 3.2), dpi=100)
        for sweep, record, numbers in groups:
            axes.hist(numbers, bins=min(30, max(5, len(numbers) // 5)), alpha=0.6,
                      label=f"{sweep.corner}, {len(numbers)} samples, seed {record['seed']}")
        for name, low, high in limits:
            for index, edge in enumerate((low, high)):
                axes.axvline(edge * scale, color="black", linestyle=":", label=f"{name} limits" if index == 0 else None)
        commits = ", ".join(dict.fromkeys(str(record["commit"]) for _, record, _ in groups))
        axes.set(xlabel=label, ylabel="samples", title=f"make mc, {bench} at H3, commit {commits}")
        axes.title.set_fontsize(8)
        axes.legend(fontsize=6)
        figure.tight_layout()
        figure.savefig(images / file_name, metadata={"Description": "generated by frivga/mc.py through make mc"})
        pyplot.close(figure)
        drawn.append((file_name, bench, figure_name))
    return drawn


def write(result, doc, images, lead):
    lead_text = Path(lead).read_text().strip() if Path(lead).is_file() else None
    if lead_text is None:
        raise RecordError(f"{lead}: no such file")
    by_name = {sweep.name: record for sweep, record in result["sweeps"]}
    total = sum(record["seconds"] for record in by_name.values())
    cores = sorted({record["cores"] for record in by_name.values()})
    parts = [f".. Generated by make mc (python -m frivga.mc report) from the runs in {OUT}. "
             f"The text above the tables is {LEAD}.\n",
             "Mismatch sweeps\n===============\n", lead_text + "\n"]

    lines = [[sweep.name, f"``{record['command']}``", record["commit"], str(sweep.samples),
              f"{seeds(record['seed'], sweep.samples)[0]} to {seeds(record['seed'], sweep.samples)[-1]}",
              f"{record['seconds']:.0f} s", str(record["cores"]), str(record["exit"])]
             for sweep, record in result["sweeps"]]
    parts.append(section("Sweeps", table(["Sweep", "Command", "Commit", "Samples", "Seeds", "Wall time", "Cores",
                                          "Exit code"], lines, [10, 40, 8, 6, 12, 8, 5, 5])
                         + f"\nThe sweeps took {total:.0f} s in all on {' and '.join(map(str, cores))} cores. "
                         + EXIT_CODES + "\n"))

    lines = []
    for sweep, code, name, nominal, count, (mean, sigma, least, greatest, empty), worst in result["figures"]:
        worst_text = "no row" if worst is None else f"{number(worst[0])} (seed {worst[1]}, {worst[2].name})"
        lines.append([sweep.name, code_name(code), name, number(nominal), f"{count - empty} of {count}",
                      number(mean), number(sigma, 3), number(least), number(greatest), worst_text])
    parts.append(section("Figures", "Mean, sigma, least and greatest are over the samples that gave a value. "
                                    "The worst sample is the one with the least margin to a row.\n\n"
                         + table(["Sweep", "Code", "Figure", "Nominal", "Samples", "Mean", "Sigma", "Least",
                                  "Greatest", "Worst"], lines)))

    if result["sigma"]:
        lines = [[sweep.name, code_name(code), row.name, row.limit, number(sigma, 3), number(quoted, 3),
                  "met" if row.holds(sigma) else "missed"]
                 for sweep, code, row, sigma, quoted in result["sigma"]]
        parts.append(section("Sigma rows", "The sigma read here is set beside the one that signoff sim wrote to "
                                           "spec/values.csv.\n\n"
                             + table(["Sweep", "Code", "Row", "Limit", "Sigma", "In values.csv", "Status"], lines)))

    if result["failing"]:
        lines = [[sweep.name, code_name(sample.code), sample_name(sample), name, number(value, 5),
                  row.name + " (locked)" * row.locked, row.limit, cause or "outside the limit"]
                 for sweep, sample, name, value, row, cause in result["failing"]]
        body = table(["Sweep", "Code", "Sample", "Figure", "Value", "Row", "Limit", "Cause"], lines)
    else:
        body = "No sample misses the limit of a row.\n"
    parts.append(section("Failing samples", body))

    bands = ", ".join(f"{BANDS[bench] * 100:g}% for {bench}" for bench in BANDS)
    if result["off_band"]:
        lines = []
        for sweep, sample in result["off_band"]:
            dm, cm = band_offsets(sample)
            lines.append([sweep.name, code_name(sample.code), sample_name(sample),
                          number(sample.figures.get("final_dm", math.nan) * 1e3), f"{dm * 100:+.2f}%",
                          number(sample.figures.get("final_cm", math.nan) * 1e3), f"{cm * 100:+.2f}%",
                          number(sample.figures.get("settle_own_ns", math.nan))])
        body = table(["Sweep", "Code", "Sample", "final_dm (mV)", "Off 200 mV", "final_cm (mV)", "Off vocm",
                      "settle_own_ns"], lines)
    else:
        body = "Every sample that settles ends inside its band.\n"
    parts.append(section("Final values off their band",
                         f"These samples settle to their own final values, which lie outside the band ({bands}) "
                         "around 200 mV and vocm, so settle_ns reads no value.\n\n" + body))

    if result["unsettled"]:
        lines = [[sweep.name, code_name(sample.code), sample_name(sample),
                  number(sample.figures.get("final_dm", math.nan) * 1e3),
                  number(sample.figures.get("final_cm", math.nan) * 1e3),
                  number(sample.figures.get("settle_ns", math.nan)),
                  number(sample.figures.get("settle_own_ns", math.nan))]
                 for sweep, sample in result["unsettled"]]
        body = table(["Sweep", "Code", "Sample", "final_dm (mV)", "final_cm (mV)", "settle_ns", "settle_own_ns"],
                     lines)
    else:
        body = "Every sample settles to its own final value.\n"
    parts.append(section("Samples that never settle",
                         "These outputs never stay within 1% of 200 mV and of vocm around their own final "
                         "values.\n\n" + body))

    wakeup = [(sweep, sample) for sweep, samples in result["samples"] if sweep.bench == "wakeup"
              for code in sweep.codes for sample in samples[code]]
    if wakeup:
        lines = [[sweep.name, code_name(sample.code), sample_name(sample),
                  *(number(sample.figures.get(name, math.nan)) for name in WAKEUP_SAMPLE_FIGURES)]
                 for sweep, sample in wakeup]
        parts.append(section("Wake-up samples",
                             "Every wake-up sample, with settle_own_ns whether or not its final values lie in their "
                             "band, and the output common mode after release (in V): its mean over the last 5 ns of "
                             "power-down (cm_pd), its lowest and highest values, its drop below cm_pd, its lowest "
                             "and highest values from its first entry into 0.35 to 0.55 V on (no value where it "
                             "never enters), and the lowest single output.\n\n"
                             + table(["Sweep", "Code", "Sample", *WAKEUP_SAMPLE_FIGURES], lines)))

    pictures = []
    for file_name, bench, figure_name in histograms(result, images):
        names = " and ".join(sweep.name for sweep, samples in result["samples"] if sweep.bench == bench and 7 in samples)
        picture = os.path.relpath(Path(images) / file_name, Path(doc).parent)
        pictures.append(f".. figure:: {picture}\n\n   {figure_name} at H3 from {names}.\n")
    parts.append(section("Histograms", "\n".join(pictures)))

    Path(doc).write_text("\n".join(parts))


def report(arguments):
    result = collect(arguments.out)
    write(result, arguments.doc, arguments.images, arguments.lead)
    failing = len(result["failing"]) + sum(not row.holds(sigma) for _, _, row, sigma, _ in result["sigma"])
    print(f"mc: {arguments.doc} written; failing samples and sigmas: {failing}, final values off band: "
          f"{len(result['off_band'])}, never settling: {len(result['unsettled'])}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frivga.mc", description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run", help="run every sweep through signoff sim")
    runner.add_argument("--samples", type=int, help="this many samples in every sweep, in place of 200 and 50")
    runner.add_argument("--corner", help="this corner in place of every sweep's own")
    runner.add_argument("--set", type=bench_set, metavar="BENCHES",
                        help=f"only the sweeps of these benches, with commas between them ({', '.join(SETS)}); "
                             "the other sweeps' runs are kept for the report")
    runner.add_argument("--seed", type=int, default=1)
    runner.add_argument("--cores", type=int, default=8)
    runner.add_argument("--out", default=str(OUT))
    writer = commands.add_parser("report", help="write doc/mc.rst and its histograms from the sweeps' runs")
    writer.add_argument("--out", default=str(OUT))
    writer.add_argument("--doc", default="doc/mc.rst")
    writer.add_argument("--images", default="doc/img")
    writer.add_argument("--lead", default=str(LEAD))
    arguments = parser.parse_args(argv)
    if arguments.action == "run":
        if arguments.samples is not None and arguments.samples < 2:
            parser.error("--samples takes 2 or more")
        if not 1 <= arguments.cores <= 8:
            parser.error("--cores takes 1 to 8")
        return run(arguments)
    try:
        return report(arguments)
    except RecordError as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
