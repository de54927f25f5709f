"""Writes the datasheet's table of electrical characteristics from a sign-off run.

Generated file: doc/characteristics.rst, written by `make datasheet` from
build/signoff/frivga/spec/values.csv, which `signoff run signoff/frivga.toml`
leaves behind.
"""

import argparse
import csv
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
    ("phase_margin_cm", "phase margin, common-mode loop", "every code", EXTRACTED),
    ("wakeup", "wake-up time to 1% of final", "every code, 200 mV output", EXTRACTED),
    ("startup", "start-up time after a 1 us supply ramp", "every code, 200 mV output", EXTRACTED),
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


def limits(configs):
    """Limits and units of every row in the configuration and the files it includes."""
    rows = {}
    for path in configs:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(path):
    """Values by row and corner from a values.csv of the sign-off."""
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
            values.setdefault(record["row"], []).append((corner, value))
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


def table(values, specs):
    lines = []
    for name, parameter, conditions, source in ROWS:
        if name not in specs:
            raise DatasheetError(f"row {name} is in no configuration")
        found = values.get(name, [])
        spec = specs[name]
        if found:
            numbers = [value for _, value in found]
            typical = [value for corner, value in found if corner == "tt"]
            low, high = number(min(numbers)), number(max(numbers))
            if not typical:
                middle = "-"
            elif min(typical) == max(typical):
                middle = number(typical[0])
            else:
                middle = f"{number(min(typical))} to {number(max(typical))}"
        else:
            low = middle = high = "not measured"
        lines += [f"   * - {parameter}", f"     - {conditions or '-'}", f"     - {low}", f"     - {middle}",
                  f"     - {high}", f"     - {spec.get('unit', '-')}", f"     - {limit_text(spec)}", f"     - {source}"]
    return lines


def write(values_path, configs, out, run):
    specs = limits(configs)
    body = table(read_values(values_path), specs)
    head = [
        ".. generated by frivga/datasheet.py through make datasheet; do not edit by hand",
        "",
        "Electrical characteristics",
        "==========================",
        "",
        "Min and max are taken over the corners tt, ss_cold and ff_hot and over the codes that each row names, and typ over the codes at tt.",
        "A row that is judged at one corner alone gives its one figure as min and max, and as typ only where that corner is tt.",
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
