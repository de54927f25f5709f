"""Runs a loop-gain deck in closed loop and reads it with the extractor.

The deck holds two copies of the amplifier, one opened by a voltage source
and one by a current injection, and a control block whose line '* analysis'
is replaced here. The sweep comes first, then the extractor names the 0 dB
crossings, and a second run appends one AC point at each of them to the same
raw file, which the extractor must then read within 0.05 dB of 0 dB.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import corners

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAF_CELLS = ["frivga_bias", "frivga_core", "frivga_ota1", "frivga_ota2", "frivga_cmfb", "frivga_ladder"]
SWEEP = "ac dec 200 {low:g} {high:g}"


class RunError(Exception):
    pass


def compose(deck, header, netlist, params, control):
    """The deck with the corner's header, the cells and the analysis put in."""
    text = Path(deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("include/", str(Path(deck).resolve().parent / "include") + "/")
    if "* analysis\n" not in body:
        raise RunError(f"{deck} has no line '* analysis' in its control block")
    head, tail = body.split("* analysis\n", 1)
    vectors, rest = tail.split(".endc", 1)
    lines = [title, header, f".include {netlist}", f".include {ROOT / 'cells' / 'frivga_ctrl.sp'}",
             f".include {os.path.expandvars(STDCELLS)}", head]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + control(vectors) + ".endc" + rest


def ngspice(deck_text, path):
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line or "no such vector" in line]
    if done.returncode or bad:
        raise RunError(f"ngspice failed on {path}: {bad[0] if bad else 'exit code ' + str(done.returncode)}")


def extractor(arguments):
    done = subprocess.run([sys.executable, "-m", "frivga.loop", *arguments], capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise RunError(f"frivga.loop {' '.join(arguments)}: {(done.stdout + done.stderr).strip()}")
    return done.stdout


def measure(deck, header, netlist, folder, params, conditions, band):
    folder.mkdir(parents=True, exist_ok=True)
    raws = []
    for index, extra in enumerate(conditions):
        raw = folder / f"loop{index}.raw"
        raw.unlink(missing_ok=True)
        values = params | extra

        def sweep(vectors):
            return f"op\n{SWEEP.format(low=band[0] / 10, high=band[1])}\n{vectors}write {raw.name} tv ti\n"

        ngspice(compose(deck, header, netlist, values, sweep), folder / f"loop{index}.sp")
        found = [line.split("=")[1].strip() for line in extractor([str(raw), "--band", *map(str, band), "--crossings"]).splitlines()
                 if line.startswith("crossing")]

        def check(vectors):
            points = "".join(f"ac lin 1 {frequency} {frequency}\n{vectors}write {raw.name} tv ti\n" for frequency in found)
            return "set appendwrite\n" + points

        ngspice(compose(deck, header, netlist, values, check), folder / f"check{index}.sp")
        raws.append(str(raw))
    return extractor([*raws, "--band", *map(str, band)])


def code_number(text):
    value = float(text)
    if value != int(value) or not 0 <= value <= 7:
        raise argparse.ArgumentTypeError(f"a code is a whole number from 0 to 7, not {text}")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frivga.loop_run", description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--code", type=code_number, required=True)
    parser.add_argument("--corner", help="tt, ss_cold or ff_hot; without it the sign-off's header and netlist are used")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--band", nargs=2, type=float, default=[1e5, 1e10])
    parser.add_argument("--dc", nargs="*", type=float, default=[], help="values of vout_dc, one loop each")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.corner:
        if args.corner not in corners.CORNERS:
            parser.error(f"unknown corner {args.corner}; choose from {', '.join(corners.CORNERS)}")
        header = corners.header(args.corner)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {ROOT / 'cells' / name}.sp\n" for name in LEAF_CELLS))
        (folder / ".spiceinit").write_text(corners.spiceinit())
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        os.environ.setdefault("PDK", "ihp-sg13g2")
    else:
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        netlist = os.environ["SIGNOFF_NETLIST"]
    conditions = [{"vout_dc": value} for value in args.dc] or [{}]
    try:
        sys.stdout.write(measure(args.deck, header, netlist, folder, {"code": args.code}, conditions, args.band))
    except (RunError, KeyError) as error:
        sys.exit(f"loop run failed: {error}")


if __name__ == "__main__":
    main()
