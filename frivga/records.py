"""Figures that signoff sim leaves in its output folder, and the rows that judge them."""

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LOGS = ("run.log", "post.log", "command.log")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
POINT = re.compile(r"(?P<corner>\w+?)(?:_code_(?P<code>\d+)(?:\.0+)?)?(?:_gap_(?P<gap>[\d.]+[munp]?))?"
                   r"(?P<moved>(?:_(?:temp|vdd)_-?[\d.]+)*)(?:_sample_(?P<seed>\d+))?")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RecordError(Exception):
    pass


@dataclass
class Run:
    corner: str
    code: int | None
    seed: int | None
    folder: Path
    figures: dict
    moved: str = ""
    gap: str | None = None


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    min: float | None = None
    max: float | None = None
    codes: tuple | None = None
    corners: tuple | None = None
    statistic: str = "worst"
    unit: str = ""
    locked: bool = False

    def applies(self, code, corner):
        return (self.codes is None or code in self.codes) and (self.corners is None or corner in self.corners)

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def margin(self, value):
        if not math.isfinite(value):
            return -math.inf
        return min(margin for bar, margin in ((self.min, value - (self.min or 0)), (self.max, (self.max or 0) - value))
                   if bar is not None)

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g} {self.unit}".strip()
        if self.min is not None:
            return f"at least {self.min:g} {self.unit}".strip()
        return f"at most {self.max:g} {self.unit}".strip()


def figures(text):
    """{name: first value} of the lines 'name = number', with nan where the value is no number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), float(match[2]) if NUMBER.fullmatch(match[2]) else math.nan)
    return found


def read_runs(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run folders of bench {bench}")
    runs = []
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = POINT.fullmatch(place.name)
        if not match:
            raise RecordError(
                f"{place}: run folder name is not CORNER[_code_N][_gap_G][_temp_T][_vdd_V][_sample_SEED]")
        logs = [place / name for name in LOGS if (place / name).is_file()]
        if not logs:
            raise RecordError(f"{place}: no run.log, post.log or command.log")
        found = {}
        for log in logs:
            found |= figures(log.read_text(errors="replace"))
        code = int(match["code"]) if match["code"] else None
        seed = int(match["seed"]) if match["seed"] else None
        runs.append(Run(match["corner"], code, seed, place, found, match["moved"], match["gap"]))
    if not runs:
        raise RecordError(f"{folder}: no run folders of bench {bench}")
    return runs


def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{number}: {len(line)} columns, not {len(VALUES_HEADER)}")
        try:
            value = float(line[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: value '{line[2]}' is no number") from None
        rows.append((line[0], line[1], value, line[3]))
    return rows


def configuration_files(config, root="."):
    """Path and settings of a configuration and of each file that it includes, every file once, includes first."""
    seen, root = set(), Path(root)

    def load(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: {error}") from None
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            yield from load(root / name)
        yield path, settings

    return list(load(root / config))


def spec_rows(config, root="."):
    """Binding rows of a configuration and the files that it includes; paths are from the project's root."""
    rows = []
    for path, settings in configuration_files(config, root):
        for entry in settings.get("spec", []):
            if entry.get("stretch") or "." not in entry.get("figure", ""):
                continue
            bench, _, quantity = entry["figure"].rpartition(".")
            codes = entry.get("at", {}).get("code")
            if codes is not None:
                codes = tuple(int(code) for code in (codes if isinstance(codes, list) else [codes]))
            corners = tuple(entry["corners"]) if "corners" in entry else None
            rows.append(Row(entry["name"], bench, quantity.lower(), entry.get("min"), entry.get("max"), codes, corners,
                            entry.get("statistic", "worst"), entry.get("unit", ""), path.name.endswith(".limits.toml")))
    return rows
