#!/usr/bin/env python3
"""Latch-up tie reach and wide-line spacing of a drawn IHP SG13G2 cell.

The rules are from the SG13G2 layout rules: LU.b in section 7.2 Latch-up
Guidelines, M1.e and M1.f in section 5.16 Metal1, Mn.e and Mn.f in section 5.17
Metal(n=2-5) and TM2.bR in section 5.25 TopMetal2. Layer numbers are those of
the kit's KLayout DRC deck (layer definitions), and the metals agree with the
kit's EDI stream layer mapping table. The N+ area and the substrate tie are
derived as in the deck (general derivations, and table 7.2 Latch-up). N+ is
Activ outside pSD and nSD:block, a tie is Activ inside pSD, and both count only
outside NWell and PWell:block.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm2": (134, 0),
}

TIE_REACH_UM = 20.0

# the disk is drawn around the circle with flats facing the axes and the
# diagonals, so its reach is exact there and at most 1 nm long at 20 um elsewhere
DISK_SIDES = 360


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float


SPACING_RULES = [
    SpacingRule("m1_e", "m1", 0.22, 0.3, 1.0),
    SpacingRule("m1_f", "m1", 0.6, 10.0, 10.0),
    *[SpacingRule(f"{layer}_e", layer, 0.24, 0.39, 1.0) for layer in ("m2", "m3", "m4", "m5")],
    *[SpacingRule(f"{layer}_f", layer, 0.6, 10.0, 10.0) for layer in ("m2", "m3", "m4", "m5")],
    SpacingRule("tm2_br", "tm2", 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(top)
    if cell is None:
        names = sorted(item.name for item in layout.top_cells())
        shown = ", ".join(names[:10]) + (f" and {len(names) - 10} more" if len(names) > 10 else "")
        raise RuleError(f"{path}: no cell '{top}' (top cells: {shown or 'none'})")
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell '{top}' contains no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu_of(layout, microns):
    return round(microns / layout.dbu)


# latch-up tie reach

def disk(radius):
    reach = radius / math.cos(math.pi / DISK_SIDES)
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * (step + 0.5) / DISK_SIDES
        points.append(db.Point(round(reach * math.cos(angle)), round(reach * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus.dup()
    return nplus - ties.minkowski_sum(disk(radius)).merged()


def tie_reach(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    nplus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    lines = [("lu_b_nplus_areas", nplus.count()), ("lu_b_ties", ties.count())]
    if nplus.is_empty():
        return lines + [("lu_b_violations", 0)], 0

    limit = dbu_of(layout, TIE_REACH_UM)
    if ties.is_empty():
        return lines + [("lu_b_violations", nplus.count()), ("lu_b_worst_um", math.inf)], nplus.count()
    violations = uncovered(nplus, ties, limit).merged().count()

    # bisect on the reach to 1 dbu, starting from the side the limit already decided
    if violations:
        low, high = limit, limit
        while not uncovered(nplus, ties, high).is_empty():
            low, high = high, 2 * high
    else:
        low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    worst = high * layout.dbu
    return lines + [("lu_b_violations", violations), ("lu_b_worst_um", worst)], violations


# wide-line spacing

def wide_spacing(layout, cell, rule):
    metal = shapes(layout, cell, METALS[rule.layer])
    half = dbu_of(layout, rule.width_um / 2)
    candidates = metal
    if rule.layer == "tm2":
        # inductor turns are spaced by the inductor's own rules, as in the kit's deck
        candidates = metal - shapes(layout, cell, IND)
    wide = candidates.sized(-half).sized(half) & candidates

    # A run must exceed the limit, so the shortest counted run is one dbu longer.
    # The projection metric would let a line's own edge shield the notch it forms
    # with its wide part, so the euclidean metric is used, as in the kit's deck.
    pairs = metal.separation_check(
        wide,
        dbu_of(layout, rule.space_um),
        False,
        db.Metrics.Euclidian,
        None,
        dbu_of(layout, rule.run_um) + 1,
        None,
    )

    # a gap is found once from each side, so the markers are merged before counting
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(1))
    violations = markers.merged().count()

    lines = [(f"{rule.name}_violations", violations)]
    if violations:
        lines.append((f"{rule.name}_worst_um", min(pair.distance() for pair in pairs.each()) * layout.dbu))
    return lines, violations


def measure(path, top):
    layout, cell = load(path, top)
    lines, lu_b = tie_reach(layout, cell)
    spacing = 0
    for rule in SPACING_RULES:
        rule_lines, count = wide_spacing(layout, cell, rule)
        lines += rule_lines
        spacing += count
    lines.append(("wide_space_violations", spacing))
    return lines, lu_b + spacing


def text(name, value):
    if isinstance(value, int):
        return f"rules.{name} = {value}"
    return f"rules.{name} = {value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py", description="LU.b tie reach and wide-line spacing of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args(argv)
    try:
        lines, violations = measure(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2
    for name, value in lines:
        print(text(name, value))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
