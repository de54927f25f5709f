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
from .records import RecordError, Row, configuration_files, read_runs, read_values, spec_rows
from .rst import number, section, table

CONFIG = "signoff/frivga.toml"
OUT = Path("build/mc")
LEAD = Path("doc/src/mc_lead.rst")
ALL_CODES = tuple(range(8))
BANDS = {"wakeup": settle.FINAL_TOLERANCE, "burst": settle.FINAL_TOLERANCE, "startup": settle.BAND}
WORST = 5
RECORD_LIMIT = 150_000
SAMPLE_BENCHES = ("wakeup", "burst")
SAMPLE_FIGURES = ("settle_ns", "settle_own_ns", "final_dm", "final_cm", "cm_pd", "cm_min", "cm_max", "cm_drop",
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
    Sweep("wakeup", "ss_cold", (3, 7), 100),
    Sweep("burst", "ss_cold", (7,), 100),
    Sweep("loop_dm", "ss_cold", (4,), 50),
    Sweep("hd3", "ss_cold", (7,), 50),
]

SETS = {"gain": ("gain",), "startup": ("startup",), "wakeup": ("wakeup", "burst"), "loop_dm": ("loop_dm",),
        "hd3": ("hd3",)}


def set_benches(sets=None, only=None):
    chosen = [bench for name in (sets or SETS) for bench in SETS[name]]
    return [bench for bench in dict.fromkeys(chosen) if not only or bench in only]


def plan(samples=None, corner=None, sets=None, only=None):
    wanted = set_benches(sets, only)
    chosen = []
    for sweep in SWEEPS:
        if sweep.bench not in wanted:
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


def names_list(text, known, kind):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names or any(name not in known for name in names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of {kind} {', '.join(known)}")
    return names


def bench_set(text):
    return names_list(text, SETS, "sets")


def bench_list(text):
    return names_list(text, set_benches(), "benches")


def configured_benches(config=CONFIG, root="."):
    """Names of the benches that a configuration and the files that it includes hold."""
    return {entry.get("name") for _, settings in configuration_files(config, root)
            for entry in settings.get("bench", []) if isinstance(entry, dict)}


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
    chosen = plan(arguments.samples, arguments.corner, arguments.set, arguments.benches)
    if not chosen:
        print(f"mc: no sweep of the sets {', '.join(arguments.set or SETS)} holds the benches "
              f"{', '.join(arguments.benches)}", file=sys.stderr)
        return 1

    # a bench that the configuration lacks stops the run before any sweep starts
    try:
        held = configured_benches()
    except RecordError as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1
    missing = [sweep.bench for sweep in chosen if sweep.bench not in held]
    if missing:
        print(f"mc: {CONFIG} holds no bench {', '.join(dict.fromkeys(missing))}, which the plan sweeps; "
              "no sweep was run", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    revision = commit()

    # a run of some sets keeps the others' sweeps and records, so the report holds every sweep
    kept = earlier_sweeps(out, chosen) if arguments.set or arguments.benches else []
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


# reading the runs

@dataclass
class Sample:
    code: int
    seed: int | None
    figures: dict


@dataclass
class Figure:
    sweep: Sweep
    code: int
    name: str
    nominal: float
    run: int
    valued: int
    mean: float
    sigma: float
    least: float
    greatest: float


@dataclass
class Judged:
    sweep: Sweep
    code: int
    row: Row
    figure: str
    failing: int
    worst: list


@dataclass
class Settling:
    sweep: Sweep
    code: int
    run: int
    off_band: int
    unsettled: int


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
    """'never settles', 'final value off band' or '' for a sample of a bench with a final-value band."""
    if not math.isfinite(sample.figures.get("settle_own_ns", math.nan)):
        return "never settles"
    if any(not abs(offset) <= BANDS[bench] for offset in band_offsets(sample)):
        return "final value off band"
    return ""


def ranked(row, entries):
    """The entries (value, seed, cause) with the least margin to a row, worst first and in seed order on a tie."""
    return sorted(entries, key=lambda entry: row.margin(entry[0]))[:WORST]


def empty_result(rows):
    return {"sweeps": [], "samples": [], "figures": [], "judged": [], "sigma": [], "settling": [], "rows": rows}


def collect(out, root=".", sets=None):
    out = Path(out)
    settings = load_json(out / "plan.json")
    try:
        seed = int(settings["seed"])
        chosen = [(Sweep(entry["bench"], entry["corner"], tuple(entry["codes"]), int(entry["samples"])),
                   int(entry.get("seed", seed))) for entry in settings["sweeps"]]
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{out / 'plan.json'}: garbled ({error!r})") from None
    if sets:
        wanted = set_benches(sets)
        chosen = [(sweep, sweep_seed) for sweep, sweep_seed in chosen if sweep.bench in wanted]
        if not chosen:
            raise RecordError(f"{out / 'plan.json'}: no sweep of the sets {', '.join(sets)}")
    rows = spec_rows(CONFIG, root)
    result = empty_result(rows)
    for sweep, sweep_seed in chosen:
        record = load_json(out / f"{sweep.name}.record.json")
        if "commit" not in record:
            raise RecordError(f"{out / sweep.name}.record.json: no commit, so the sweep cannot be named")
        record = record | {"seed": sweep_seed}
        values, nominal, samples = read_sweep(out, sweep, sweep_seed)
        result["sweeps"].append((sweep, record))
        result["samples"].append((sweep, samples))
        for code in sweep.codes:
            applying = [row for row in rows if row.bench == sweep.bench and row.applies(code, sweep.corner)]
            printed = [name for sample in samples[code] for name in sample.figures]
            if not printed:
                raise RecordError(f"{out / sweep.name}: no sample of code {code} printed a figure")

            # a row's figure that no sample printed is judged too, so every sample fails it
            for name in dict.fromkeys(printed + [row.quantity for row in applying]):
                numbers = [sample.figures.get(name, math.nan) for sample in samples[code]]
                mean, sigma, least, greatest, empty = summary(numbers)
                result["figures"].append(Figure(sweep, code, name, nominal[code].get(name, math.nan), len(numbers),
                                                len(numbers) - empty, mean, sigma, least, greatest))
                for row in (row for row in applying if row.quantity == name):
                    if row.statistic == "sigma":
                        point = re.compile(rf"{re.escape(sweep.corner)} code={code}(\.0+)?, sigma of ")
                        quoted = [value for row_name, where, value, _ in values
                                  if row_name == row.name and point.match(where)]
                        result["sigma"].append((sweep, code, row, sigma, quoted[0] if quoted else math.nan))
                        continue
                    entries = [(value, sample.seed, settling_class(sweep.bench, sample)
                                if sweep.bench in BANDS and not row.holds(value) else "")
                               for value, sample in zip(numbers, samples[code])]
                    result["judged"].append(Judged(sweep, code, row, name, sum(not row.holds(value) for value in numbers),
                                                   ranked(row, entries)))
            if sweep.bench in BANDS:
                kinds = [settling_class(sweep.bench, sample) for sample in samples[code]]
                result["settling"].append(Settling(sweep, code, len(kinds), kinds.count("final value off band"),
                                                   kinds.count("never settles")))
    return result


# reading a record back

def record_sections(text):
    """{title: (text, [table as a list of rows of cells])} of a record written by write()."""
    lines = text.splitlines()
    sections, title, body, index = {}, None, [], 0
    while index < len(lines):
        line = lines[index]
        underline = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and len(underline) == len(line) and set(underline) in ({"-"}, {"="}):
            if title is not None:
                sections[title] = body
            title, body = line, []
            index += 2
            continue
        body.append(line)
        index += 1
    if title is not None:
        sections[title] = body
    return {name: ("\n".join(body).strip(), list_tables(body)) for name, body in sections.items()}


def list_tables(lines):
    tables, current, row = [], None, None
    for line in lines:
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
        elif current is None:
            continue
        elif line.startswith("   * - "):
            row = [line[7:].strip()]
            current.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
        elif line.startswith("   :") or not line.strip():
            continue
        else:
            current, row = None, None
    return tables


def table_rows(sections, title, needed, empty=None):
    """Rows of the one table of a section as {column: cell}; empty names the text of a section without one."""
    if title not in sections:
        raise RecordError(f"the record has no section {title}")
    text, tables = sections[title]
    if not tables:
        if empty and empty in text:
            return []
        raise RecordError(f"section {title} holds no table")
    header, *lines = tables[0]
    absent = [name for name in needed if name not in header]
    if absent:
        raise RecordError(f"table {title} has no column {absent[0]}")
    for line in lines:
        if len(line) != len(header):
            raise RecordError(f"table {title}: {len(line)} cells in the row of {line[0]}, not {len(header)}")
    return [dict(zip(header, line)) for line in lines]


def cell_number(text):
    if text == "no value":
        return math.nan
    try:
        return float(text.rstrip("%").split()[0])
    except (ValueError, IndexError):
        raise RecordError(f"'{text}' is no number") from None


def cell_code(text):
    match = re.fullmatch(r"([LH])([0-3])", text)
    if not match:
        raise RecordError(f"'{text}' is no code L0 to H3")
    return (4 if match[1] == "H" else 0) + int(match[2])


def cell_seed(text):
    match = re.fullmatch(r"seed (\d+)", text)
    if not match:
        raise RecordError(f"'{text}' names no seed")
    return int(match[1])


def record_sweep(line, commit):
    """A Sweep and its record from a line of a Sweeps table."""
    try:
        argv = shlex.split(line["Command"].strip("`"))
        bench, corner = argv[3], argv[argv.index("--corner") + 1]
        codes = tuple(int(code) for code in argv[argv.index("--at") + 1].removeprefix("code=").split(","))
        samples = int(line["Samples"])
        first, last = (int(part) for part in line["Seeds"].split(" to "))
        record = {"command": line["Command"].strip("`"), "seconds": float(line["Wall time"].removesuffix(" s")),
                  "cores": int(line["Cores"]), "exit": int(line["Exit code"]),
                  "commit": line.get("Commit", commit), "seed": (first - 1) // 10_000}
    except (ValueError, IndexError) as error:
        raise RecordError(f"table Sweeps: the row of {line['Sweep']} is garbled ({error})") from None
    sweep = Sweep(bench, corner, codes, samples)
    numbers = seeds(record["seed"], samples)
    if sweep.name != line["Sweep"] or [numbers[0], numbers[-1]] != [first, last]:
        raise RecordError(f"table Sweeps: the row of {line['Sweep']} disagrees with its command or seeds")
    if not record["commit"]:
        raise RecordError(f"table Sweeps: no commit for {sweep.name}")
    return sweep, record


def read_record(text, commit=None, root="."):
    """The result of collect() as far as a record of the earlier format holds it: the figures' statistics,
    every failing sample and the worst sample of each figure, the sigmas and the settling counts."""
    sections = record_sections(text)
    rows = {row.name: row for row in spec_rows(CONFIG, root)}
    result = empty_result(list(rows.values()))

    sweeps = {}
    for line in table_rows(sections, "Sweeps", ["Sweep", "Command", "Samples", "Seeds", "Wall time", "Cores",
                                                "Exit code"]):
        sweep, record = record_sweep(line, commit)
        sweeps[sweep.name] = sweep
        result["sweeps"].append((sweep, record))

    def point(line):
        if line["Sweep"] not in sweeps:
            raise RecordError(f"the record names sweep {line['Sweep']}, which its Sweeps table lacks")
        return sweeps[line["Sweep"]], cell_code(line["Code"])

    def row_named(name, limit=None):
        name = name.removesuffix(" (locked)")
        if name not in rows:
            raise RecordError(f"the record names row {name}, which {CONFIG} lacks")
        if limit is not None and rows[name].limit != limit:
            raise RecordError(f"row {name} is {rows[name].limit} in {CONFIG} but {limit} in the record")
        return rows[name]

    failing = {}
    for line in table_rows(sections, "Failing samples", ["Sweep", "Code", "Sample", "Figure", "Value", "Row",
                                                         "Limit", "Cause"], "No sample misses"):
        sweep, code = point(line)
        row = row_named(line["Row"], line["Limit"])
        cause = "" if line["Cause"] == "outside the limit" else line["Cause"]
        failing.setdefault((sweep.name, code, line["Figure"], row.name), []).append(
            (cell_number(line["Value"]), cell_seed(line["Sample"]), cause))

    known = set()
    for line in table_rows(sections, "Figures", ["Sweep", "Code", "Figure", "Nominal", "Samples", "Mean", "Sigma",
                                                 "Least", "Greatest", "Worst"]):
        sweep, code = point(line)
        counts = re.fullmatch(r"(\d+) of (\d+)", line["Samples"])
        if not counts:
            raise RecordError(f"table Figures: '{line['Samples']}' is not 'N of M'")
        result["figures"].append(Figure(sweep, code, line["Figure"], cell_number(line["Nominal"]), int(counts[2]),
                                        int(counts[1]), *(cell_number(line[name])
                                                          for name in ("Mean", "Sigma", "Least", "Greatest"))))
        names = [name for point_name, point_code, figure, name in failing
                 if (point_name, point_code, figure) == (sweep.name, code, line["Figure"])]
        worst = None
        if line["Worst"] != "no row":
            match = re.fullmatch(r"(.+) \(seed (\d+), (\w+)\)", line["Worst"])
            if not match:
                raise RecordError(f"table Figures: '{line['Worst']}' is not 'VALUE (seed N, ROW)'")
            worst = (cell_number(match[1]), int(match[2]), "")
            names = list(dict.fromkeys([row_named(match[3]).name, *names]))
        for name in names:
            if (rows[name].bench, rows[name].quantity) != (sweep.bench, line["Figure"]):
                raise RecordError(f"row {name} judges {rows[name].bench}.{rows[name].quantity}, "
                                  f"not {sweep.bench}.{line['Figure']}")
            key = (sweep.name, code, line["Figure"], name)
            known.add(key)
            entries = failing.get(key, [])
            if worst and name == names[0] and worst[1] not in {entry[1] for entry in entries}:
                entries = entries + [worst]
            result["judged"].append(Judged(sweep, code, rows[name], line["Figure"], len(failing.get(key, [])),
                                           ranked(rows[name], entries)))
    stray = sorted(set(failing) - known)
    if stray:
        raise RecordError(f"failing samples of {stray[0][2]} in {stray[0][0]} at {code_name(stray[0][1])}, "
                          "a figure that the Figures table lacks")

    if "Sigma rows" in sections:
        for line in table_rows(sections, "Sigma rows", ["Sweep", "Code", "Row", "Limit", "Sigma", "In values.csv"]):
            sweep, code = point(line)
            result["sigma"].append((sweep, code, row_named(line["Row"], line["Limit"]), cell_number(line["Sigma"]),
                                    cell_number(line["In values.csv"])))

    off_band = [point(line) for line in table_rows(sections, "Final values off their band", ["Sweep", "Code"],
                                                   "Every sample that settles")]
    unsettled = [point(line) for line in table_rows(sections, "Samples that never settle", ["Sweep", "Code"],
                                                    "Every sample settles")]
    for sweep, _ in result["sweeps"]:
        if sweep.bench in BANDS:
            for code in sweep.codes:
                result["settling"].append(Settling(sweep, code, sweep.samples, off_band.count((sweep, code)),
                                                   unsettled.count((sweep, code))))

    pictures = re.findall(r"^\.\. figure:: (\S+)\n\n   (.+)$", sections.get("Histograms", ("", []))[0], re.M)
    return result, pictures


# writing

def sample_name(seed):
    return "nominal" if seed is None else f"seed {seed}"


def histogram_limits(rows, bench, figure_name, corners):
    """(label, low, high) of the rows that judge a figure at H3, or else of the bench's final-value check."""
    limits = [(f"{row.name} limits", row.min, row.max) for row in rows
              if row.bench == bench and row.quantity == figure_name and row.statistic != "sigma"
              and any(row.applies(7, corner) for corner in corners)]
    targets = {"final_dm": benches.OUTPUT_DC, "final_cm": benches.VOCM}
    if not limits and bench in BANDS and figure_name in targets:
        target = targets[figure_name]
        limits = [(f"{bench} final-value check", target * (1 - BANDS[bench]), target * (1 + BANDS[bench]))]
    return limits


HISTOGRAMS = (
    ("mc_gain_error_h3.png", "gain", "error_db", "gain error at H3 (dB)", 1),
    ("mc_wakeup_final_dm.png", "wakeup", "final_dm", "final differential output at H3 (mV)", 1e3),
    ("mc_wakeup_final_cm.png", "wakeup", "final_cm", "final common mode at H3 (mV)", 1e3),
    ("mc_burst_final_dm.png", "burst", "final_dm", "final differential output after the burst at H3 (mV)", 1e3),
    ("mc_burst_final_cm.png", "burst", "final_cm", "final common mode after the burst at H3 (mV)", 1e3),
)


def histograms(result, images, doc):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    pictures = []
    for file_name, bench, figure_name, label, scale in HISTOGRAMS:
        groups = [(sweep, record, [sample.figures.get(figure_name, math.nan) * scale
                                   for sample in samples.get(7, [])])
                  for (sweep, samples), (_, record) in zip(result["samples"], result["sweeps"])
                  if sweep.bench == bench and 7 in samples]
        if not groups:
            continue
        groups = [(sweep, record, finite(numbers)) for sweep, record, numbers in groups]
        if not any(numbers for _, _, numbers in groups):
            raise RecordError(f"no {bench} sample at H3 has a value of {figure_name} to draw")
        figure, axes = pyplot.subplots(figsize=(4.5, 3.2), dpi=100)
        for sweep, record, numbers in groups:
            axes.hist(numbers, bins=min(30, max(5, len(numbers) // 5)), alpha=0.6,
                      label=f"{sweep.corner}, {len(numbers)} samples, seed {record['seed']}")

        # each histogram marks the limits of the row that judges its figure
        for name, low, high in histogram_limits(result["rows"], bench, figure_name,
                                                [sweep.corner for sweep, _, _ in groups]):
            edges = [edge for edge in (low, high) if edge is not None]
            for index, edge in enumerate(edges):
                axes.axvline(edge * scale, color="black", linestyle=":", label=None if index else name)
        commits = ", ".join(dict.fromkeys(str(record["commit"]) for _, record, _ in groups))
        axes.set(xlabel=label, ylabel="samples", title=f"make mc, {bench} at H3, commit {commits}")
        axes.title.set_fontsize(8)
        axes.legend(fontsize=6)
        figure.tight_layout()
        figure.savefig(images / file_name, metadata={"Description": "generated by frivga/mc.py through make mc"})
        pyplot.close(figure)
        names = " and ".join(sweep.name for sweep, _, _ in groups)
        pictures.append((os.path.relpath(images / file_name, Path(doc).parent),
                         f"{figure_name} at H3 from {names}, commit {commits}."))
    return pictures


def csv_table(header, lines):
    text = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in header), ""]
    text += ["   " + ", ".join(line) for line in lines]
    return "\n".join(text) + "\n"


def worst_text(worst):
    return ", ".join(f"{number(value, 5)} ({sample_name(seed)}{', ' + cause if cause else ''})"
                     for value, seed, cause in worst)


def write(result, doc, lead, header, pictures):
    if not Path(lead).is_file():
        raise RecordError(f"{lead}: no such file")
    by_name = {sweep.name: record for sweep, record in result["sweeps"]}
    total = sum(record["seconds"] for record in by_name.values())
    cores = sorted({record["cores"] for record in by_name.values()})
    parts = [header + "\n", "Mismatch sweeps\n===============\n", Path(lead).read_text().strip() + "\n"]

    lines = [[sweep.name, f"``{record['command']}``", record["commit"], str(sweep.samples),
              f"{seeds(record['seed'], sweep.samples)[0]} to {seeds(record['seed'], sweep.samples)[-1]}",
              f"{record['seconds']:.0f} s", str(record["cores"]), str(record["exit"])]
             for sweep, record in result["sweeps"]]
    parts.append(section("Sweeps", table(["Sweep", "Command", "Commit", "Samples", "Seeds", "Wall time", "Cores",
                                          "Exit code"], lines, [10, 40, 8, 6, 12, 8, 5, 5])
                         + f"\nThe sweeps took {total:.0f} s in all on {' and '.join(map(str, cores))} cores. "
                         + EXIT_CODES + "\n"))

    lines = [[entry.sweep.name, code_name(entry.code), entry.name, number(entry.nominal), str(entry.run),
              str(entry.valued), number(entry.mean), number(entry.sigma, 3), number(entry.least),
              number(entry.greatest)] for entry in result["figures"]]
    parts.append(section("Figures", "Mean, sigma, least and greatest are over the samples that gave a value.\n\n"
                         + table(["Sweep", "Code", "Figure", "Nominal", "Samples", "With a value", "Mean", "Sigma",
                                  "Least", "Greatest"], lines)))

    lines = [[entry.sweep.name, code_name(entry.code), entry.row.name + " (locked)" * entry.row.locked,
              entry.figure, entry.row.limit, f"{entry.failing} of {entry.sweep.samples}", worst_text(entry.worst)]
             for entry in result["judged"]]
    parts.append(section("Rows", "A sample without a value fails its row. The worst samples are the five with the "
                                 "least margin to the row, worst first.\n\n"
                         + table(["Sweep", "Code", "Row", "Figure", "Limit", "Failing", "Worst samples"], lines)))

    if result["sigma"]:
        lines = [[sweep.name, code_name(code), row.name, row.limit, number(sigma, 3), number(quoted, 3),
                  "met" if row.holds(sigma) else "missed"]
                 for sweep, code, row, sigma, quoted in result["sigma"]]
        parts.append(section("Sigma rows", "The sigma read here is set beside the one that signoff sim wrote to "
                                           "spec/values.csv.\n\n"
                             + table(["Sweep", "Code", "Row", "Limit", "Sigma", "In values.csv", "Status"], lines)))

    if result["settling"]:
        present = dict.fromkeys(entry.sweep.bench for entry in result["settling"])
        bands = ", ".join(f"{BANDS[bench] * 100:g}% for {bench}" for bench in present)
        lines = [[entry.sweep.name, code_name(entry.code), str(entry.run),
                  str(entry.run - entry.off_band - entry.unsettled), str(entry.off_band), str(entry.unsettled)]
                 for entry in result["settling"]]
        parts.append(section("Settling", "A sample whose outputs settle to their own final values outside the band "
                                         f"({bands}) around 200 mV and vocm reads no settle_ns. A sample whose "
                                         "outputs never stay within 1% of their own final values reads no "
                                         "settle_own_ns either.\n\n"
                             + table(["Sweep", "Code", "Samples", "In band", "Final value off band",
                                      "Never settles"], lines)))

    listed = [(sweep, sample) for sweep, samples in result["samples"] if sweep.bench in SAMPLE_BENCHES
              for code in sweep.codes for sample in samples[code]]
    if listed:
        lines = [[sweep.name, code_name(sample.code), str(sample.seed),
                  *(number(sample.figures.get(name, math.nan)) for name in SAMPLE_FIGURES)]
                 for sweep, sample in listed]
        parts.append(section("Samples",
                             f"Every sample of the {' and '.join(SAMPLE_BENCHES)} sweeps, one line each, with "
                             "settle_own_ns whether or not its final values lie in their band, and the output common "
                             "mode after release (in V): its mean over the last 5 ns of power-down (cm_pd), its "
                             "lowest and highest values, its drop below cm_pd, its lowest and highest values from its "
                             "first entry into 0.35 to 0.55 V on (no value where it never enters), and the lowest "
                             "single output.\n\n" + csv_table(["Sweep", "Code", "Seed", *SAMPLE_FIGURES], lines)))

    parts.append(section("Histograms", "\n".join(f".. figure:: {path}\n\n   {caption}\n" for path, caption in pictures)))

    text = "\n".join(parts)
    if len(text.encode()) > RECORD_LIMIT:
        raise RecordError(f"{doc} would hold {len(text.encode()) // 1000} kB, more than {RECORD_LIMIT // 1000} kB")
    Path(doc).write_text(text)


def counts(result):
    return (sum(entry.failing for entry in result["judged"]),
            sum(not row.holds(sigma) for _, _, row, sigma, _ in result["sigma"]),
            sum(entry.off_band for entry in result["settling"]), sum(entry.unsettled for entry in result["settling"]))


def report(arguments):
    result = collect(arguments.out, sets=arguments.set)
    header = (f".. Generated by make mc (python -m frivga.mc report) from the runs in {arguments.out}. "
              f"The text above the tables is {arguments.lead}.")
    write(result, arguments.doc, arguments.lead, header, histograms(result, arguments.images, arguments.doc))
    print(f"mc: {arguments.doc} written; samples failing a row (counted once a row): {counts(result)[0]}, "
          f"sigmas missed: {counts(result)[1]}, final values off band: {counts(result)[2]}, "
          f"never settling: {counts(result)[3]}")
    return 0


def convert(arguments):
    if arguments.record:
        try:
            text = Path(arguments.record).read_text()
        except OSError as error:
            raise RecordError(f"{arguments.record}: {error.strerror}") from None
        source = arguments.record
    else:
        shown = subprocess.run(["git", "show", f"{arguments.commit}:{arguments.doc}"], capture_output=True, text=True)
        if shown.returncode:
            raise RecordError(f"git show {arguments.commit}:{arguments.doc}: {shown.stderr.strip()}")
        text, source = shown.stdout, f"{arguments.doc} of commit {arguments.commit}"
    result, pictures = read_record(text, arguments.commit)
    for path, _ in pictures:
        if not (Path(arguments.doc).parent / path).is_file():
            raise RecordError(f"{path}: no such picture beside {arguments.doc}")
    header = (f".. Generated by python -m frivga.mc convert --commit {arguments.commit} from the tables of {source}, "
              f"whose runs are gone. The text above the tables is {arguments.lead}.")
    pictures = [(path, f"{caption} Drawn by make mc on commit {arguments.commit}.") for path, caption in pictures]
    write(result, arguments.doc, arguments.lead, header, pictures)
    print(f"mc: {arguments.doc} written from {source}; samples failing a row (counted once a row): "
          f"{counts(result)[0]}, sigmas missed: {counts(result)[1]}, final values off band: {counts(result)[2]}, "
          f"never settling: {counts(result)[3]}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frivga.mc", description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run", help="run every sweep through signoff sim")
    runner.add_argument("--samples", type=int, help="this many samples in every sweep, in place of its own count")
    runner.add_argument("--corner", help="this corner in place of every sweep's own")
    runner.add_argument("--set", type=bench_set, metavar="SETS",
                        help=f"only the sweeps of these sets, with commas between them ({', '.join(SETS)}); "
                             "the other sweeps' runs are kept for the report")
    runner.add_argument("--benches", type=bench_list, metavar="BENCHES",
                        help="only the sweeps of these benches among those of the sets")
    runner.add_argument("--seed", type=int, default=1)
    runner.add_argument("--cores", type=int, default=8)
    runner.add_argument("--out", default=str(OUT))
    writer = commands.add_parser("report", help="write doc/mc.rst and its histograms from the sweeps' runs")
    writer.add_argument("--out", default=str(OUT))
    writer.add_argument("--set", type=bench_set, metavar="SETS", help="only the sweeps of these sets")
    writer.add_argument("--doc", default="doc/mc.rst")
    writer.add_argument("--images", default="doc/img")
    writer.add_argument("--lead", default=str(LEAD))
    converter = commands.add_parser("convert", help="rewrite a record of the earlier format from its own tables")
    converter.add_argument("--commit", required=True, help="the commit whose runs the record holds")
    converter.add_argument("--record", help="the record to read, in place of git show COMMIT:DOC")
    converter.add_argument("--doc", default="doc/mc.rst")
    converter.add_argument("--lead", required=True)
    arguments = parser.parse_args(argv)
    if arguments.action == "run":
        if arguments.samples is not None and arguments.samples < 2:
            parser.error("--samples takes 2 or more")
        if not 1 <= arguments.cores <= 8:
            parser.error("--cores takes 1 to 8")
        return run(arguments)
    try:
        return report(arguments) if arguments.action == "report" else convert(arguments)
    except RecordError as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
