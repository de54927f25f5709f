"""Fits the model at one corner from block runs and compares its bandwidth with the transistors'.

Runs through signoff sim as the bench 'model'. The block decks, the model's
AC deck and benches/ac.sp are composed with the corner's header and the
cells that signoff names, each in its own folder under the run folder, and
the model is compiled into the run folder, so corners run side by side never
share a file.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import model_fit
from .cli import MeasurementError, figure
from .loop_run import ROOT, STDCELLS, RunError, code_number, ngspice
from .raw import RawError

MODEL = ROOT / "model" / "frivga.va"
LADDER_DECK = ROOT / "benches" / "blocks" / "ladder_ac.sp"
CORE_DECK = ROOT / "benches" / "blocks" / "core_ac.sp"
CORE_DC_DECK = ROOT / "benches" / "blocks" / "core_dc.sp"
BIAS_DECK = ROOT / "benches" / "blocks" / "bias.sp"
MODEL_DECK = ROOT / "benches" / "model_ac.sp"
AC_DECK = ROOT / "benches" / "ac.sp"
AMPLIFIER = ROOT / "benches" / "include" / "amplifier.inc"
CELL_INCLUDE = re.compile(r"^\.include\s+\S*cells/\S+\s*$", re.MULTILINE)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=.*$", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)
BIAS_NETWORK = ("frivga_cmfb", "frivga_ota2")
PRINTED = r"^\s*{name}\s*=\s*(\S+)\s*$"


def compose(deck, header, cells, params=None):
    """A deck with the corner's header and the cells, its includes made absolute and its own cells dropped."""
    deck = Path(deck)
    title, body = deck.read_text().split("\n", 1)
    if AMPLIFIER.name in body:
        body = re.sub(rf"^\.include\s+include/{AMPLIFIER.name}\s*$", lambda _: AMPLIFIER.read_text(), body, flags=re.MULTILINE)
    body = CELL_INCLUDE.sub("", body)
    include = str(ROOT / "benches" / "include") + "/"
    body = re.sub(r"^(\.include\s+)(?:\.\./)?include/", lambda match: match.group(1) + include, body, flags=re.MULTILINE)
    body = re.sub(r"^(\.include\s+)fixture\.inc", lambda match: match.group(1) + include + "fixture.inc", body, flags=re.MULTILINE)
    body = SUPPLY.sub("", body)
    if ".control" not in body:
        raise RunError(f"{deck} has no control block")
    settings = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    head, tail = body.split(".control", 1)
    lines = [title, f".include {header}"] + [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n" + head + settings + ".control" + tail


def network_cells(cells, names=BIAS_NETWORK):
    """The project's cell files for the subcircuits that the netlists lack, as an extracted core holds its blocks flat."""
    defined = set()
    for path in cells:
        try:
            defined.update(name.lower() for name in SUBCKT.findall(Path(path).read_text(errors="replace")))
        except OSError as error:
            raise RunError(f"cannot read the netlist {path}: {error}") from None
    return [ROOT / "cells" / f"{name}.sp" for name in names if name not in defined]


def simulate(deck, folder, header, cells, params=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, header, cells, params)
    path = folder / deck.name
    ngspice(text, path)
    return path.with_suffix(".log").read_text()


def printed(log, name, where):
    found = re.findall(PRINTED.format(name=re.escape(name)), log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{where}: {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{where}: {name} is '{found[0]}', not a number") from None


def compile_model(folder, model=MODEL):
    target = folder / "frivga.osdi"
    try:
        done = subprocess.run(["openvaf", str(model), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not target.is_file():
        raise RunError(f"openvaf failed on {model}: see {folder / 'openvaf.log'}")
    return target


def model_card(params_path, model=MODEL):
    """The parameter include and a .model card frivga_model that sets every fitted parameter."""
    source = Path(model).read_text()
    module = re.findall(r"^\s*module\s+(\w+)", source, re.MULTILINE)
    known = set(re.findall(r"\bparameter\s+real\s+(\w+)", source))
    values = model_fit.read_params(params_path)
    unknown = sorted(set(values) - known)
    if len(module) != 1:
        raise MeasurementError(f"{model} holds {len(module)} modules, not one")
    if unknown:
        raise MeasurementError(f"{params_path} sets {', '.join(unknown)}, which {model} does not have")
    card = " ".join(f"{name}={{{name}}}" for name in values)
    return f".include {params_path}\n.model frivga_model {module[0]} {card}\n"


def fit(folder, header, cells, corner):
    """Block runs, the fit and the compiled model; returns the parameter include."""
    stdcells = os.path.expandvars(STDCELLS)
    simulate(LADDER_DECK, folder / "ladder", header, cells)
    for name, code in model_fit.RANGES.items():
        simulate(CORE_DECK, folder / f"core_{name}", header, cells + [ROOT / "cells" / "frivga_ctrl.sp", stdcells], {"code": code})
    simulate(CORE_DC_DECK, folder / "core_dc", header, cells + [ROOT / "cells" / "frivga_ctrl.sp", stdcells], {"code": model_fit.RANGES["h"]})
    bias_log = simulate(BIAS_DECK, folder / "bias", header, cells + network_cells(cells) + [stdcells])
    if not re.search(r"settle_ns\s*=", bias_log):
        raise MeasurementError(f"{folder / 'bias'}: the bias bench printed no settle_ns")

    values = model_fit.fit(folder / "ladder" / "ladder_ac.raw", folder / "core_h" / "core_ac.raw",
                           folder / "core_l" / "core_ac.raw", folder / "bias" / "bias.log",
                           folder / "core_dc" / "core_dc.raw")
    params = folder / "frivga.params"
    model_fit.write_params(values, params, f"frivga model parameters fitted at {corner} by python3 -m frivga.model_bench")
    compile_model(folder)
    (folder / "frivga_model.inc").write_text(model_card(params))
    return params


def bandwidths(folder, header, cells, code):
    stdcells = os.path.expandvars(STDCELLS)
    logic = [ROOT / "cells" / "frivga_ctrl.sp", stdcells]
    model_log = simulate(MODEL_DECK, folder, header, logic, {"code": code})
    transistor_log = simulate(AC_DECK, folder / "transistor", header, cells + [ROOT / "cells" / "frivga.sp"] + logic, {"code": code})
    return printed(model_log, "bw_mhz", folder / "model_ac.log"), printed(transistor_log, "bw_mhz", folder / "transistor" / "ac.log")


def measure(argv):
    parser = argparse.ArgumentParser(prog="python -m frivga.model_bench", description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=code_number, required=True)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = [os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; run the model bench through signoff sim") from None
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    fit(folder, header, cells, corner)
    model, transistor = bandwidths(folder, header, cells, args.code)
    if transistor <= 0:
        raise MeasurementError(f"the transistor bandwidth is {transistor} MHz")
    return [figure("bw_mhz", model), figure("bw_transistor_mhz", transistor),
            figure("bw_error_pct", 100 * (model - transistor) / transistor)]


def main(argv=None):
    try:
        lines = measure(argv)
    except (MeasurementError, RunError, RawError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
