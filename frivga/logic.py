"""The control logic in Icarus: its reset test, and its bench around the model in ngspice."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model_bench, wave
from .benches import nominal_db
from .cli import MeasurementError, figure, run
from .loop_run import RunError as LoopRunError

RTL = Path("rtl/frivga_ctrl.sv")
SYNTH_SCRIPT = Path("flow/synth_ctrl.ys")
RESET_TB = Path("tb/frivga_ctrl_reset_tb.sv")
COSIM_WRAPPER = Path("tb/frivga_ctrl_cosim.sv")
BENCH_DECK = Path("tb/frivga_logic.sp")
MODEL = Path("model/frivga.va")
MODEL_PARAMS = Path("model/frivga_tt.params")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

TIMEOUT = 300

VDD = 1.2
VOCM = 0.45
INPUT_CM = 0.3
FREQUENCY = 1e6
OUTPUT_PEAK = 0.1
SEGMENT = 3e-6
SETTLE = 1e-6
PERIODS = 2
MAX_STEP = 5e-9
EDGE = 1e-9
GAIN_TOLERANCE_DB = 0.3
VOCM_TOLERANCE = 5e-3


class RunError(MeasurementError):
    pass


def tool(command, cwd, log, environment=None):
    """Runs one tool, writes its output to log and returns its stdout."""
    if shutil.which(command[0]) is None:
        raise RunError(f"{command[0]} is not on PATH")
    try:
        done = subprocess.run([str(part) for part in command], cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} timed out after {TIMEOUT} s (log {log})")
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RunError(f"{command[0]} returned {done.returncode} (log {log})")
    return done.stdout


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    cells = Path(root) / KIT_CELLS
    if not cells.is_file():
        raise RunError(f"{cells} is missing")
    return Path(root)


def project_file(path):
    if not path.is_file():
        raise RunError(f"{path} is missing under {Path.cwd()}")
    return path.resolve()


# reset test

def unknown_bits(log, state):
    """Output bits left x or z in the one line that the reset testbench prints for a state."""
    lines = re.findall(rf"^{state}\b.*$", log, re.MULTILINE)
    if len(lines) != 1:
        raise MeasurementError(f"the reset testbench printed {len(lines)} lines for '{state}', not one")
    match = re.fullmatch(rf"{state} ([01xzXZ]+)\s*", lines[0])
    if not match:
        raise MeasurementError(f"garbled line from the reset testbench: '{lines[0]}'")
    bits = match.group(1).lower()
    return bits.count("x") + bits.count("z"), len(bits)


def synthesize(folder, root):
    """The mapped netlist, made from the project's RTL by its own Yosys script in a copied layout."""
    for part in (RTL, SYNTH_SCRIPT):
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(project_file(part), folder / part)
    (folder / "build" / "ctrl").mkdir(parents=True, exist_ok=True)

    # abc hangs under TERM=dumb or with a long TMPDIR
    environment = dict(os.environ, PDK_ROOT=str(root), TMPDIR="/tmp", TERM="xterm")
    tool(["yosys", "-q", "-s", SYNTH_SCRIPT], folder, folder / "yosys.log", environment)
    netlist = folder / "build" / "ctrl" / "frivga_ctrl.v"
    if not netlist.is_file():
        raise RunError(f"yosys wrote no {netlist}")
    return netlist


def icarus(folder, name, sources):
    vvp = folder / f"{name}.vvp"
    tool(["iverilog", "-g2012", "-gno-specify", "-s", "frivga_ctrl_reset_tb", "-o", vvp, *sources],
         folder, folder / f"{name}_iverilog.log")
    return tool(["vvp", "-n", vvp], folder, folder / f"{name}_vvp.log")


def reset(folder):
    root = pdk_root()
    testbench = project_file(RESET_TB)
    logs = {"rtl": icarus(folder, "rtl", [testbench, project_file(RTL)])}
    netlist = synthesize(folder / "synth", root)
    logs["netlist"] = icarus(folder, "netlist", [testbench, netlist, root / KIT_CELLS])

    totals = {"asserted": [0, 0], "released": [0, 0]}
    for log in logs.values():
        for state, total in totals.items():
            unknown, checked = unknown_bits(log, state)
            total[0] += unknown
            total[1] += checked
    return [
        figure("unknown_outputs", totals["asserted"][0]),
        figure("outputs_checked", totals["asserted"][1]),
        figure("unknown_released", totals["released"][0]),
        figure("released_checked", totals["released"][1]),
    ]


# bench around the model

@dataclass
class Segment:
    range: int
    step: int
    pd: int
    start: float

    @property
    def code(self):
        return 4 * self.range + self.step

    @property
    def nominal_db(self):
        return nominal_db(self.code)

    @property
    def read_from(self):
        return self.start + SETTLE

    @property
    def read_to(self):
        return self.read_from + PERIODS / FREQUENCY

    def name(self):
        return f"range {self.range} step {self.step} pd {self.pd}"


def schedule():
    """Every range, step and pd, each code asserted in power-down first and then released."""
    segments = []
    for code in range(8):
        for pd in (1, 0):
            segments.append(Segment(code // 4, code % 4, pd, len(segments) * SEGMENT))
    return segments


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def stimulus(segments):
    """The include with the code pins, the source amplitude and the transient."""
    # every source starts at 0 V and takes its first level after one edge, because d_cosim hands
    # Icarus no input that is already high at the operating point
    def steps(value):
        points = [(0.0, 0.0), (EDGE, value(segments[0]))]
        for segment in segments[1:]:
            points += [(segment.start, points[-1][1]), (segment.start + EDGE, value(segment))]
        return pwl(points)

    # source amplitude for OUTPUT_PEAK at the code's gain, changed where the sine crosses zero
    stop = segments[-1].start + SEGMENT
    lines = [
        f"Vrange range_in 0 {steps(lambda s: VDD * s.range)}",
        f"Vstep1 step1_in 0 {steps(lambda s: VDD * (s.step >> 1))}",
        f"Vstep0 step0_in 0 {steps(lambda s: VDD * (s.step & 1))}",
        f"Vpd pd_in 0 {steps(lambda s: VDD * s.pd)}",
        f"Vamplitude amplitude 0 {steps(lambda s: OUTPUT_PEAK / 10 ** (s.nominal_db / 20))}",
        f"Bsourcep ep 0 V = {INPUT_CM} + 0.5 * v(amplitude) * sin({2 * math.pi * FREQUENCY!r} * time)",
        f"Bsourcen en 0 V = {INPUT_CM} - 0.5 * v(amplitude) * sin({2 * math.pi * FREQUENCY!r} * time)",
        f".tran {MAX_STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
    ]
    return "\n".join(lines) + "\n"


TAP_OF_CODE = [0, 1, 2, 3, 3, 4, 5, 6]
SELECTS = [f"tap{k}" for k in range(7)] + [f"tap{k}_n" for k in range(7)] + ["cc_high", "cc_low", "power_down"]

def simulate(folder, model, params):
    root_deck = project_file(BENCH_DECK)
    sources = [project_file(COSIM_WRAPPER), project_file(RTL)]
    model = model.resolve()
    params = params.resolve()
    for path in (model, params):
        if not path.is_file():
            raise RunError(f"{path} is missing")

    tool(["iverilog", "-g2012", "-s", "frivga_ctrl_cosim", "-o", folder / "frivga_ctrl_cosim.vvp", *sources],
         folder, folder / "iverilog.log")
    try:
        model_bench.compile_model(folder, model)
    except LoopRunError as error:
        raise RunError(str(error)) from None

    segments = schedule()
    (folder / "stimulus.inc").write_text(stimulus(segments))
    (folder / "model.inc").write_text(model_bench.model_card(params, model))
    deck = folder / "frivga_logic.sp"
    shutil.copy(root_deck, deck)
    raw = folder / "frivga_logic.raw"
    raw.unlink(missing_ok=True)

    log = tool(["ngspice", "-b", deck.name], folder, folder / "frivga_logic.log")
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
           or "simulation(s) aborted" in line or "Timestep too small" in line]
    if bad:
        raise RunError(f"ngspice reported '{bad[0].strip()}' (log {folder / 'frivga_logic.log'})")
    return raw, segments


def expected_selects(segment):
    """Levels of the model's control lines; power-down holds code L0 with both Cc selects low."""
    code = 0 if segment.pd else segment.code
    tap = TAP_OF_CODE[code]
    levels = {f"tap{k}": k == tap for k in range(7)}
    levels |= {f"tap{k}_n": k != tap for k in range(7)}
    levels |= {"cc_high": code >= 4, "cc_low": code < 4 and not segment.pd, "power_down": bool(segment.pd)}
    return levels


def wrong_selects(plot, segment):
    wrong = []
    for name, high in expected_selects(segment).items():
        level = float(np.interp(segment.read_from, plot.scale, plot.vector(f"a_{name}")))
        if not (level >= 0.9 * VDD if high else level <= 0.1 * VDD):
            wrong.append(name)
    return wrong


def correlation(time, first, second, start, stop):
    """Mean product of two signals less their means, on a uniform grid from start to stop."""
    grid = np.linspace(start, stop, 1024 * PERIODS, endpoint=False)
    first = np.interp(grid, time, first)
    second = np.interp(grid, time, second)
    return float(np.mean((first - first.mean()) * (second - second.mean())))


def check(raw, segments):
    """Gain at each code with pd released, outputs at vocm with pd asserted, and the selects; one line each."""
    if not segments:
        raise MeasurementError("no segment to check")
    plot = wave.transient(raw)
    output = wave.signal(plot, "outp-outn")
    source = wave.signal(plot, "ep-en")
    outp = plot.vector("outp")
    outn = plot.vector("outn")
    time = plot.scale

    results = []
    for segment in segments:
        wave.window(plot, segment.read_from, segment.read_to)
        if segment.pd:
            inside = (time >= segment.read_from) & (time <= segment.read_to)
            if np.count_nonzero(inside) < PERIODS:
                raise MeasurementError(f"{raw}: too few points from {segment.read_from:g} to {segment.read_to:g} s")
            deviation = max(np.abs(outp[inside] - VOCM).max(), np.abs(outn[inside] - VOCM).max())
            passed = deviation <= VOCM_TOLERANCE
            text = f"{segment.name()}: outputs within {deviation * 1e3:.3f} mV of vocm, limit {VOCM_TOLERANCE * 1e3:g} mV"
        else:
            (applied,) = wave.tones(plot, source, FREQUENCY, segment.read_from, PERIODS, [1])
            if applied <= 0:
                raise MeasurementError(f"{raw}: no source tone from {segment.read_from:g} s")
            (amplitude,) = wave.tones(plot, output, FREQUENCY, segment.read_from, PERIODS, [1])
            gain_db = 20 * math.log10(amplitude / applied) if amplitude > 0 else -math.inf
            inverted = correlation(time, output, source, segment.read_from, segment.read_to) < 0
            passed = abs(gain_db - segment.nominal_db) <= GAIN_TOLERANCE_DB and not inverted
            text = (f"{segment.name()}: gain {gain_db:.3f} dB{' inverted' if inverted else ''}, "
                    f"code {segment.code} wants {segment.nominal_db} dB")
        results.append((passed, text + ("" if passed else ", FAILED")))

        wrong = wrong_selects(plot, segment)
        text = f"{segment.name()}: " + (f"{', '.join(wrong)} off their level, FAILED" if wrong else "selects as decoded")
        results.append((not wrong, text))
    return results


def bench(folder, model, params):
    raw, segments = simulate(folder, model, params)
    results = check(raw, segments)
    failures = sum(not passed for passed, _ in results)
    return [text for _, text in results] + [figure("failures", failures), figure("checks", len(results))]


def parser():
    result = argparse.ArgumentParser(prog="python -m frivga.logic", description=__doc__)
    result.add_argument("test", choices=["reset", "bench"])
    result.add_argument("--dir", required=True, help="run folder")
    result.add_argument("--model", type=Path, default=MODEL, help="Verilog-A model, for the bench")
    result.add_argument("--params", type=Path, default=MODEL_PARAMS, help="its .param include, for the bench")
    return result


def measure(argv):
    arguments = parser().parse_args(argv)
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.test == "reset":
        return reset(folder)
    return bench(folder, arguments.model, arguments.params)


def main(argv=None):
    return run("frivga.logic", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
