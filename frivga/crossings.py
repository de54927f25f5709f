"""The short benches at the supply, temperature and process crossings, and their record in doc/crossings.rst."""

import argparse
import json
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .records import RecordError, read_runs, spec_rows
from .rst import number, section, table

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
LEAD = Path("doc/src/crossings_lead.rst")
MOST_JOBS = 8

# each bench with its codes, where an empty tuple leaves them to the bench's rows or deck
BENCHES = [
    ("bias", ()),
    ("core_op", ()),
    ("loop_dm", tuple(range(8))),
    ("loop_cm", tuple(range(8))),
    ("wakeup", tuple(range(8))),
    ("burst", (3, 7)),
    ("startup", (7, 0)),
    ("rail", (0,)),
    ("gain", tuple(range(8))),
    ("ac", (7,)),
    ("hd3", (7,)),
    ("power", ()),
]
CODES = dict(BENCHES)
# the burst bench runs once for each power-down gap, each in a folder of its own
GAPS = {"burst": ("0.05u", "0.2u", "1u", "5u")}
# block benches that probe nets inside frivga_core by their schematic names, which the flat extracted
# netlist does not keep; they run on the schematic cells
SCHEMATIC = {"core_op"}
# wake-up figures set side by side, one line for each crossing and code
WAKEUP_FIGURES = ("settle_ns", "cm_min", "cm_max", "out_min")
SIDE_BY_SIDE = {"wakeup", "burst"}


def corners(config=CONFIG):
    """The [[corner]] entries of the crossings file itself, not of the files that it includes."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: {error}") from None
    found = settings.get("corner", [])
    if not found:
        raise RecordError(f"{config}: no [[corner]] entry")
    return found


def runs(benches=None):
    """(bench, gap) of every run at one crossing, with gap None for a bench that has none; benches picks some."""
    return [(bench, gap) for bench, _ in BENCHES for gap in GAPS.get(bench, (None,)) if not benches or bench in benches]


def places(benches):
    """The run folder, record and lead text of a run of every bench, or of the benches named."""
    if not benches:
        return OUT, Path("doc/crossings.rst"), LEAD
    if unknown := [bench for bench in benches if bench not in CODES]:
        raise RecordError(f"no bench {', '.join(unknown)} in the crossings; there are {', '.join(CODES)}")
    name = "_".join(bench for bench, _ in BENCHES if bench in benches)
    return Path(f"build/crossings_{name}"), Path(f"doc/crossings_{name}.rst"), Path(f"doc/src/crossings_{name}_lead.rst")


def run_name(bench, gap):
    return bench if gap is None else f"{bench}_gap_{gap}"


def gap_text(gap):
    return gap.replace("u", " us")


def command(crossing, bench, out=OUT, gap=None):
    # Every run takes one core and a folder of its own, because runs of one bench at two corners would
    # otherwise share build/signoff/crossings.sim.BENCH, which signoff empties at the start and locks.
    argv = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1",
            "--out", str(out / crossing / run_name(bench, gap))]
    if CODES[bench]:
        argv += ["--at", "code=" + ",".join(map(str, CODES[bench]))]
    if gap is not None:
        argv += ["--at", f"gap={gap}"]
    if bench in SCHEMATIC:
        argv.append("--schematic")
    return argv


def code_name(code):
    return "" if code is None else ("L" if code < 4 else "H") + str(code % 4)


# running

def run_one(out, crossing, bench, gap=None):
    argv = command(crossing, bench, out, gap)
    name = run_name(bench, gap)
    start = time.monotonic()
    (out / crossing).mkdir(parents=True, exist_ok=True)
    with open(out / crossing / f"{name}.log", "w") as log:
        done = subprocess.run(argv, stdout=log, stderr=subprocess.STDOUT)
    record = {"command": shlex.join(argv), "seconds": round(time.monotonic() - start, 1), "exit": done.returncode}
    (out / crossing / f"{name}.record.json").write_text(json.dumps(record, indent=1))
    print(f"{crossing} {name}: exit code {done.returncode} after {record['seconds']:.0f} s", flush=True)
    return done.returncode


def run(arguments):
    benches = arguments.benches or []
    out = Path(arguments.out or places(benches)[0])
    known = [corner["name"] for corner in corners()]
    chosen = arguments.crossings or known
    if unknown := [name for name in chosen if name not in known]:
        print(f"crossings: no crossing {', '.join(unknown)} in {CONFIG}; there are {', '.join(known)}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    for stale in [out / "plan.json", *out.glob("*/*.record.json")]:
        stale.unlink(missing_ok=True)
    (out / "plan.json").write_text(json.dumps({"crossings": chosen, "benches": benches, "jobs": arguments.jobs}, indent=1))
    start = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        codes = list(pool.map(lambda job: run_one(out, *job),
                              [(crossing, bench, gap) for crossing in chosen for bench, gap in runs(benches)]))
    plan = json.loads((out / "plan.json").read_text())
    (out / "plan.json").write_text(json.dumps(plan | {"seconds": round(time.monotonic() - start, 1)}, indent=1))
    # Exit code 1 is a missed row, which the record shows. Any other code means that signoff sim could not run.
    broken = sum(code not in (0, 1) for code in codes)
    if broken:
        print(f"crossings: {broken} runs of signoff sim stopped with an error; see their logs in {out}",
              file=sys.stderr)
        return 1
    return 0


# reading

def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def collect(out):
    out = Path(out)
    plan = load_json(out / "plan.json")
    chosen = plan.get("crossings")
    if not chosen or "seconds" not in plan:
        raise RecordError(f"{out / 'plan.json'}: no crossings or no wall time, so the run did not end")
    benches = plan.get("benches") or []
    result = {"crossings": chosen, "picked": benches, "out": str(out), "jobs": plan.get("jobs"), "seconds": plan["seconds"],
              "benches": []}
    for bench, gap in runs(benches):
        codes, name = CODES[bench], run_name(bench, gap)
        values, records = {}, {}
        for crossing in chosen:
            records[crossing] = load_json(out / crossing / f"{name}.record.json")
            found = [run for run in read_runs(out / crossing / name, bench)
                     if run.corner == crossing and run.seed is None and not run.moved and run.gap == gap]
            found = {run.code: run for run in found}
            wanted = codes or list(found)
            if not wanted or any(code not in found for code in wanted):
                raise RecordError(f"{out / crossing / name}: no run of {bench} at {crossing} "
                                  f"for every code of {', '.join(map(str, codes)) or 'its rows'}")
            for code in wanted:
                if not found[code].figures:
                    raise RecordError(f"{found[code].folder}: no figure printed")
                for figure, value in found[code].figures.items():
                    values.setdefault((code, figure), {})[crossing] = value
        result["benches"].append((bench, gap, values, records))
    return result


# writing

def write(result, doc, lead):
    if not Path(lead).is_file():
        raise RecordError(f"{lead}: no such file")
    rows = spec_rows(CONFIG)
    chosen = result["crossings"]
    settings = {corner["name"]: corner for corner in corners()}
    picked = result["picked"]
    target = "make crossings" + (f" CROSSING_BENCHES=\"{' '.join(picked)}\"" if picked else "")
    title = f"{' and '.join(picked)} at the corner crossings" if picked else "Corner crossings"
    parts = [f".. Generated by {target} (python -m frivga.crossings report) from the runs in {result['out']}. "
             f"The text above the tables is {lead}.\n",
             f"{title}\n{'=' * len(title)}\n", Path(lead).read_text().strip() + "\n"]

    lines = [[name, settings[name]["process"], f"{settings[name]['vdd']:g}", f"{settings[name]['temp']:g}",
              *(settings[name].get(part, "typ") for part in ("res", "cap", "hbt"))] for name in chosen]
    parts.append(section("Crossings", table(["Crossing", "MOS", "vdd (V)", "temp (C)", "res", "cap", "hbt"], lines)
                         + f"\nThe runs took {result['seconds']:.0f} s in all with {result['jobs']} jobs of one core.\n"))

    missed = []

    def judge(bench, gap, code, name, crossing, value):
        judged = [row for row in rows if row.bench == bench and row.quantity == name
                  and row.statistic == "worst" and row.applies(code, crossing)]
        failed = [row for row in judged if not row.holds(value)]
        label = bench if gap is None else f"{bench} at gap {gap_text(gap)}"
        missed.extend((crossing, label, code, name, value, row) for row in failed)
        return number(value) + " (missed)" * bool(failed)

    for bench, gap, values, records in result["benches"]:
        template = shlex.join(command("CROSSING", bench, gap=gap)).replace("CROSSING", "*CROSSING*")
        exits = sorted({record["exit"] for record in records.values()})
        body = (f"Every figure is from ``{template}``, with *CROSSING* the figure's crossing "
                f"(exit codes {', '.join(map(str, exits))}).\n\n")
        side = WAKEUP_FIGURES if bench in SIDE_BY_SIDE else ()

        # wake-up time and output levels side by side
        if side:
            codes = list(dict.fromkeys(code for code, _ in values))
            lines = [[crossing, code_name(code),
                      *(judge(bench, gap, code, name, crossing,
                              values.get((code, name), {}).get(crossing, float("nan"))) for name in side)]
                     for crossing in chosen for code in codes]
            body += ("The wake-up time and the output levels after release:\n\n"
                     + table(["Crossing", "Code", *side], lines)
                     + "\nThe other figures of the bench:\n\n")

        lines, coded = [], any(code is not None for code, _ in values)
        for (code, name), found in values.items():
            if name in side:
                continue
            line = [code_name(code)] * coded + [name]
            line += [judge(bench, gap, code, name, crossing, found.get(crossing, float("nan"))) for crossing in chosen]
            lines.append(line)
        body += table(["Code"] * coded + ["Figure", *chosen], lines)
        parts.append(section(f"Bench {bench}" + ("" if gap is None else f" at gap {gap_text(gap)}"), body))

    if missed:
        lines = [[crossing, bench, code_name(code), name, number(value), row.name, row.limit]
                 for crossing, bench, code, name, value, row in missed]
        body = table(["Crossing", "Bench", "Code", "Figure", "Value", "Row", "Limit"], lines)
    else:
        body = "Every figure meets the rows that judge it.\n"
    parts.append(section("Missed rows", body))
    Path(doc).write_text("\n".join(parts))
    return missed


def report(arguments):
    out, doc, lead = places(arguments.benches or [])
    out, doc, lead = Path(arguments.out or out), arguments.doc or doc, arguments.lead or lead
    result = collect(out)
    if sorted(result["picked"]) != sorted(arguments.benches or []):
        raise RecordError(f"{out / 'plan.json'}: the run picked benches {result['picked'] or 'all'}, "
                          f"not {arguments.benches or 'all'}")
    missed = write(result, doc, lead)
    print(f"crossings: {doc} written; figures that miss a row: {len(missed)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frivga.crossings", description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run", help="run every bench at every crossing through signoff sim")
    runner.add_argument("crossings", nargs="*", help="these crossings only (default: all of them)")
    runner.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"runs side by side, 1 to {MOST_JOBS}")
    runner.add_argument("--benches", nargs="+", help="these benches only, into build/crossings_BENCH")
    runner.add_argument("--out", help=f"the run folder ({OUT} for every bench)")
    writer = commands.add_parser("report", help="write doc/crossings.rst, or doc/crossings_BENCH.rst, from the runs")
    writer.add_argument("--benches", nargs="+", help="the benches that the run picked")
    writer.add_argument("--out")
    writer.add_argument("--doc")
    writer.add_argument("--lead")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "run":
            if not 1 <= arguments.jobs <= MOST_JOBS:
                parser.error(f"--jobs takes 1 to {MOST_JOBS}")
            return run(arguments)
        return report(arguments)
    except RecordError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
