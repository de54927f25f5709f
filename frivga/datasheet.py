"""Writes the datasheet's table of electrical characteristics from a sign-off run.

Generated file: doc/characteristics.rst, written by `make datasheet` from
build/signoff/frivga/spec/values.csv and the bench runs beside it, which
`signoff run signoff/frivga.toml` leaves behind.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

EXTRACTED = "extracted core"
MODEL = "model and extracted core"
LOGIC = "RTL and mapped netlist"
ROUTED = "routed logic"
LOGIC_MODEL = "RTL around the model"

# row, parameter, conditions, source
ROWS = [
    ("bandwidth_18db", "closed-loop bandwidth, -3 dB", "H3", EXTRACTED),
    ("bandwidth_18db_hot_low_supply", "closed-loop bandwidth, -3 dB", "H3, ss, wcs, 1.08 V, 85 C", EXTRACTED),
    ("gain_error", "gain error at 1 MHz", "every code, untrimmed", EXTRACTED),
    ("gain_mismatch", "gain error, one sigma of mismatch", "every code, 30 samples at tt", EXTRACTED),
    ("function_corners", "gain error from a 1 MHz tone", "L0 and H3, 400 mVppd", EXTRACTED),
    ("function_typical", "gain error, whole transient", "eight codes", EXTRACTED),
    ("phase_margin_dm", "phase margin, differential loop", "every code, 0 and 200 mV DC output", EXTRACTED),
    ("phase_margin_cm", "phase margin, common-mode loop", "every code, broken at the error amplifier's input", EXTRACTED),
    ("phase_margin_cm_load", "phase margin, common-mode loop and the loads' local loops", "L0, H0, H3, broken at the load gates",
     EXTRACTED),
    ("wakeup", "wake-up time to 1% of final", "every code, 200 mV output", EXTRACTED),
    ("wakeup_cm_drop", "common-mode drop after release", "every code, below the power-down level", EXTRACTED),
    ("wakeup_cm_max", "highest common mode after release", "every code", EXTRACTED),
    ("wakeup_out_min", "lowest output after release", "every code", EXTRACTED),
    ("burst_100ns", "wake-up time after a power-down gap", "L0, L3, H0, H3, 0.2 us gap, output reversed", EXTRACTED),
    ("burst_cm_drop", "common-mode drop after a gap", "L0, L3, H0, H3, 0.2 us gap", EXTRACTED),
    ("burst_out_min", "lowest output after a gap", "L0, L3, H0, H3, 0.2 us gap", EXTRACTED),
    ("startup", "start-up time after a 1 us supply ramp", "every code, 200 mV output", EXTRACTED),
    ("rail_start", "start with both outputs at vdd", "L0", EXTRACTED),
    ("output_cm_dc", "output common mode", "every code, after wake-up", EXTRACTED),
    ("hd3", "third harmonic", "H3, 10 MHz, 400 mVppd", EXTRACTED),
    ("noise_stretch", "input-referred noise density", "H3, 10 MHz", EXTRACTED),
    ("power_active", "active power", "", EXTRACTED),
    ("power_down_current", "power-down supply current", "ibias source included", EXTRACTED),
    ("model_bandwidth", "model bandwidth error", "H3, against the transistors", MODEL),
    ("model_bw", "model bandwidth, -3 dB", "H3", MODEL),
    ("logic_bench", "logic bench failures", "16 range, step and pd cases", LOGIC_MODEL),
    ("logic_reset", "unknown outputs after reset", "pd asserted, range and step unknown", LOGIC),
    ("logic_setup_slack", "setup slack", "slow and fast, 5% derate", ROUTED),
    ("logic_hold_slack", "hold slack", "slow and fast, 5% derate", ROUTED),
    ("logic_route", "routing violations", "", ROUTED),
]


class DatasheetError(Exception):
    pass


LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?![\w.])", re.IGNORECASE | re.MULTILINE)
AGREEMENT = 1e-5


def limits(configs):
    """Limits and units of every row in the configuration and the files it includes."""
    rows = {}
    for path in configs:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def configuration(configs):
    """Corner names in order and the benches, from the configuration and the files it includes."""
    corners, benches = [], {}
    for path in configs:
        data = tomllib.loads(Path(path).read_text())
        corners += [corner["name"] for corner in data.get("corner", [])]
        benches |= {bench["name"]: bench for bench in data.get("bench", [])}
    if not corners:
        raise DatasheetError(f"{', '.join(map(str, configs))} name no corner")
    return corners, benches


def run_folder(spec_folder, bench, where):
    return Path(spec_folder) / bench / re.sub(r"[^\w.+-]", "_", where)


def printed(folder, name):
    """Every value that a bench run printed under the name, from its ngspice log and its scripts' logs."""
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no {', '.join(LOGS)}")
    found = [float(value) for log in logs for key, value in PRINTED.findall(log.read_text()) if key.lower() == name.lower()]
    if not found or not all(map(math.isfinite, found)):
        raise DatasheetError(f"{folder}: no figure {name} in {', '.join(log.name for log in logs)}")
    return found


def every_corner(values, specs, spec_folder, corners):
    """Rows judged at fewer corners take their figure from every corner at which their bench ran the same conditions.

    The sign-off writes a row's values at the row's own corners alone, while
    its bench may have run at others for another row (power at ff_hot for the
    power-down current), so those runs are read back from their logs.
    """
    result = dict(values)
    for name, found in values.items():
        spec = specs.get(name, {})
        if "corners" not in spec or spec.get("samples"):
            continue
        bench, figure = spec["figure"].split(".", 1)
        extended = []
        for where, corner, value in found:
            own = printed(run_folder(spec_folder, bench, where), figure)
            if not any(math.isclose(value, item, rel_tol=AGREEMENT, abs_tol=1e-12) for item in own):
                raise DatasheetError(f"{name} at {where} reads {value:g} in values.csv but {own} in its run's log")
            conditions = where[len(corner):]
            for other in corners:
                folder = run_folder(spec_folder, bench, other + conditions)
                if other == corner:
                    extended.append((where, corner, value))
                elif folder.is_dir():
                    extended += [(other + conditions, other, item) for item in printed(folder, figure)]
        result[name] = extended
    return result


def read_values(path):
    """Values by row, with where and corner, from a values.csv of the sign-off."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/frivga.toml first")
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {record['row']} at {record['where']} has no number: {record['value']!r}")
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault(record["row"], []).append((record["where"], corner, value))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def corner_text(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def conditions_text(conditions, spec, found, corners, benches):
    """The conditions, with the corners named where the row's runs cover fewer than all of them."""
    ran = [corner for corner in corners if any(item[1] == corner for item in found)]
    bench = benches.get(spec["figure"].split(".", 1)[0], {})
    moved = {"vdd", "temp"} & set(spec.get("at", {}))
    if not found or len(ran) == len(corners) or bench.get("no_corners") or moved or spec.get("samples"):
        return conditions or "-"
    return ", ".join(filter(None, [conditions, corner_text(ran)]))


def table(values, specs, corners=(), benches=None):
    lines = []
    for name, parameter, conditions, source in ROWS:
        if name not in specs:
            raise DatasheetError(f"row {name} is in no configuration")
        found = values.get(name, [])
        spec = specs[name]
        conditions = conditions_text(conditions, spec, found, list(corners), benches or {})
        if found:
            numbers = [value for _, _, value in found]
            typical = [value for _, corner, value in found if corner == "tt"]
            low, high = number(min(numbers)), number(max(numbers))
            if not typical:
                middle = "-"
            elif min(typical) == max(typical):
                middle = number(typical[0])
            else:
                middle = f"{number(min(typical))} to {number(max(typical))}"
        else:
            low = middle = high = "not measured"
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {low}", f"     - {middle}",
                  f"     - {high}", f"     - {spec.get('unit', '-')}", f"     - {limit_text(spec)}", f"     - {source}"]
    return lines


def write(values_path, configs, out, run):
    specs = limits(configs)
    corners, benches = configuration(configs)
    values = every_corner(read_values(values_path), specs, Path(values_path).parent, corners)
    body = table(values, specs, corners, benches)
    head = [
        ".. generated by frivga/datasheet.py through make datasheet; do not edit by hand",
        "",
        "Electrical characteristics",
        "==========================",
        "",
        "Min and max are taken over the corners tt, ss_cold and ff_hot and over the codes that each row names, and typ over the codes at tt.",
        "A row that is judged at fewer corners takes its figure from every corner at which its bench ran, and its conditions name those corners.",
        "Typ reads - where the bench did not run at tt.",
        "The logic rows are run once, and the flow times its own slow and fast corners.",
        f"Run: {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Source",
    ]
    Path(out).write_text("\n".join(head + body) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frivga.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("--values", default="build/signoff/frivga/spec/values.csv")
    parser.add_argument("--config", nargs="+", default=["signoff/frivga.limits.toml", "signoff/frivga.toml"])
    parser.add_argument("--out", default="doc/characteristics.rst")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the table's lead")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.values, arguments.config, arguments.out, arguments.run)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
