"""Figures of the transient benches, read from the raw file each deck writes.

Each bench's own times and levels are kept here beside the deck that sets
them, and the reading itself is done by the tested measurements.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import excursion, gain, settle, spectrum, wave
from .cli import MeasurementError, figure, run
from .raw import RawError

VOCM = 0.45
OUTPUT_DC = 0.2
RELEASE = 100e-9
WAKEUP_STOP = 500e-9
POWER_DOWN_STRETCH = 5e-9
# the wakeup bench's final read starts 375 ns after its release, and no burst record may start it earlier
SETTLED_READ = (1 - settle.FINAL_SHARE) * WAKEUP_STOP - RELEASE
CM_WINDOW = "0.35:0.55"
RAMP = 1e-6
SIM_FIRST = 0.3e-6
SIM_SLOT = 1.2e-6
SIM_SETTLE = 0.2e-6
SIM_INPUT = 0.025
SIM_TONE = 2e6
SIM_TWO_TONE = 9.9e-6
SIM_TWO_TONE_READ = 10.4e-6


def nominal_db(code):
    return 3 * code - 3 * (code >= 4)


def wakeup(folder, code):
    path = str(folder / "wakeup.raw")
    levels = excursion.measure([path, "--release", repr(RELEASE), "--before", repr(POWER_DOWN_STRETCH),
                                "--window", CM_WINDOW])
    return settle.measure([path, "--start", repr(RELEASE), "--vocm", repr(VOCM), "--expect-dm", repr(OUTPUT_DC),
                           "--mode", "wakeup"]) + levels


def release(plot):
    """The last falling crossing of pd through half its high level, after a rising one."""
    time = plot.scale
    try:
        pd = wave.signal(plot, "pd")
    except RawError as error:
        raise MeasurementError(str(error)) from None
    high = pd.max()
    rising, falling = wave.edges(time, pd, high / 2) if high > 0 else ([], [])
    if not len(rising):
        raise MeasurementError(f"{plot.source}: pd never rises")
    last = rising[-1]
    falling = falling[falling > last]
    if not falling.size:
        raise MeasurementError(f"{plot.source}: pd never falls after it rises at {last:.6g} s")
    moment = falling[-1]

    if moment - last < POWER_DOWN_STRETCH:
        raise MeasurementError(
            f"{plot.source}: pd is high for {(moment - last) * 1e9:.4g} ns before the release at {moment:.6g} s, "
            f"less than the {POWER_DOWN_STRETCH * 1e9:.4g} ns power-down stretch")
    if settle.final_start(time) - moment < SETTLED_READ:
        raise MeasurementError(
            f"{plot.source}: the final read starts {(settle.final_start(time) - moment) * 1e9:.4g} ns after the "
            f"release at {moment:.6g} s, earlier than the wakeup bench's {SETTLED_READ * 1e9:.4g} ns")
    return float(moment)


def burst(folder, code):
    path = folder / "burst.raw"
    moment = repr(release(wave.transient(path)))
    levels = excursion.measure([str(path), "--release", moment, "--before", repr(POWER_DOWN_STRETCH),
                                "--window", CM_WINDOW])
    return settle.measure([str(path), "--start", moment, "--vocm", repr(VOCM), "--expect-dm", repr(OUTPUT_DC),
                           "--mode", "wakeup"]) + levels


def startup(folder, code):
    return settle.measure([str(folder / "startup.raw"), "--start", repr(RAMP), "--vocm", repr(VOCM),
                           "--expect-dm", repr(OUTPUT_DC), "--mode", "startup"])


def rail(folder, code):
    path = folder / "rail.raw"
    lines = settle.measure([str(path), "--start", "0", "--vocm", repr(VOCM), "--expect-dm", repr(OUTPUT_DC),
                            "--mode", "startup"])

    # the state that the operating point held, read at the first sample
    plot = wave.transient(path)
    outputs = [wave.signal(plot, name)[0] for name in ("outp", "outn")]
    sums = [wave.signal(plot, name)[0] for name in ("xdut.sum_p", "xdut.sum_n")]
    return lines + [figure("out_start", min(outputs)), figure("sum_start", min(sums))]


def hd3(folder, code):
    return spectrum.measure([str(folder / "hd3.raw"), "--freq", "10e6", "--from", "300e-9", "--periods", "8",
                             "--harmonic", "3"])


def tran(folder, code):
    if code is None:
        raise MeasurementError("the tran bench needs --code")
    target = nominal_db(code)
    amplitude = OUTPUT_DC / 10 ** (target / 20)
    return gain.measure([str(folder / "tran.raw"), "--freq", "1e6", "--input-amplitude", repr(amplitude),
                         "--window", f"0.6e-6:2.6e-6:{target}", "--name", "gain_error_db"])


def sim(folder, code):
    path = folder / "sim.raw"
    windows = []
    for step in range(8):
        start = SIM_FIRST + step * SIM_SLOT + SIM_SETTLE
        windows += ["--window", f"{start!r}:{start + SIM_SLOT - SIM_SETTLE!r}:{nominal_db(step)}"]
    lines = gain.measure([str(path), "--freq", repr(SIM_TONE), "--input-amplitude", repr(SIM_INPUT), *windows,
                          "--name", "step_error_db"])

    # two-tone at 9 and 11 MHz, read over one whole 1 MHz period once its start has settled
    plot = wave.transient(path)
    values = wave.signal(plot, "outp-outn")
    low, high, below, above = wave.tones(plot, values, 1e6, SIM_TWO_TONE_READ, 1, [9, 11, 7, 13])
    if min(low, high) <= 0:
        raise MeasurementError(f"{path}: no two-tone found after {SIM_TWO_TONE_READ:g} s")
    return lines + [figure("im3_dbc", 20 * math.log10(max(below, above) / max(low, high)))] + sim_wakeup(plot)


def sim_wakeup(plot):
    """Wake-up of the first code, from the release until both outputs stay within 1% of that code's own final values.

    The differential output carries the 2 MHz tone, so its final value is the
    tone fitted over the code's read window, and its band is 1% of the fitted
    amplitude around that fit.
    """
    stop = SIM_FIRST + SIM_SLOT
    wave.window(plot, RELEASE, stop)
    time = plot.scale
    positive, negative = wave.signal(plot, "outp"), wave.signal(plot, "outn")
    inside = (time > RELEASE) & (time < stop)
    window = np.concatenate(([RELEASE], time[inside]))

    def cut(values):
        return np.concatenate(([np.interp(RELEASE, time, values)], values[inside]))

    common = cut((positive + negative) / 2)
    differential = cut(positive - negative)
    final_cm = settle.final_value(window, common)

    # tone, quadrature and offset fitted over whole periods at the end of the slot
    fit = window >= SIM_FIRST + SIM_SETTLE
    phase = 2 * np.pi * SIM_TONE * window
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(window)])
    weights, *_ = np.linalg.lstsq(basis[fit], differential[fit], rcond=None)
    amplitude = math.hypot(weights[0], weights[1])
    if not (amplitude > 0 and final_cm > 0):
        raise MeasurementError(f"{plot.source}: no output after the release at {RELEASE:g} s to read a wake-up from")

    entries, lines = [], []
    for name, values, half_width in (("CM", common - final_cm, settle.BAND * final_cm),
                                     ("DM", differential - basis @ weights, settle.BAND * amplitude)):
        entry = settle.last_entry(window, values, 0.0, half_width)
        if entry is None or entry > settle.final_start(window):
            lines.append(f"sim wake-up: {name} never stays within {half_width:.4g} V of its own final values before {stop:g} s")
        entries.append(entry)
    wakeup_ns = math.nan if lines else (max(entries) - RELEASE) * 1e9
    return [figure("wakeup_ns", wakeup_ns)] + lines


BENCHES = {"wakeup": wakeup, "burst": burst, "startup": startup, "rail": rail, "hd3": hd3, "tran": tran, "sim": sim}


def measure(argv):
    parser = argparse.ArgumentParser(prog="python -m frivga.benches", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", help="the run folder that holds the deck's raw file")
    parser.add_argument("--code", type=float, help="gain code 0 to 7, where the bench has one")
    arguments = parser.parse_args(argv)
    code = None
    if arguments.code is not None:
        if arguments.code != int(arguments.code) or not 0 <= arguments.code <= 7:
            raise MeasurementError(f"code {arguments.code:g} is not a whole number from 0 to 7")
        code = int(arguments.code)
    return BENCHES[arguments.bench](Path(arguments.folder), code)


def main(argv=None):
    return run("frivga.benches", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
