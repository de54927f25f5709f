"""Gain margin of every loop run in a signoff sim folder, or the reason there is none."""

import argparse
import re
import sys
from pathlib import Path

from .cli import MeasurementError, run

BENCHES = ("loop_dm", "loop_cm")


def point_of(folder):
    header = folder / "header.spice"
    if header.is_file():
        first = header.read_text().split("\n", 1)[0]
        if first.startswith("* "):
            return first[2:].strip()
    return folder.name


def margin_line(bench, log):
    text = log.read_text()
    gain = re.findall(r"^gm_db = (\S+)$", text, re.MULTILINE)
    reasons = [line.strip() for line in text.splitlines() if "no gain margin" in line]
    where = f"{bench} {point_of(log.parent)}"
    if gain:
        return f"{where}: gain margin {float(gain[-1]):.2f} dB"
    if reasons:
        return f"{where}: {reasons[-1]}"
    raise MeasurementError(f"{log} holds neither gm_db nor the reason that there is no gain margin")


def measure(argv):
    parser = argparse.ArgumentParser(prog="python -m frivga.loop_margins", description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim loop_dm loop_cm")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.folder) / "spec"
    lines = []
    for bench in BENCHES:
        runs = sorted(path for path in (spec / bench).glob("*") if path.is_dir()) if (spec / bench).is_dir() else []
        if not runs:
            raise MeasurementError(f"{spec / bench} holds no run")
        for folder in runs:
            log = folder / "command.log"
            if not log.is_file():
                raise MeasurementError(f"{log} is missing")
            lines.append(margin_line(bench, log))
    return lines


def main(argv=None):
    return run("frivga.loop_margins", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
