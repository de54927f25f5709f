"""Settling time of the differential and common-mode output."""

import argparse
import math
import sys

import numpy as np

from . import wave
from .cli import MeasurementError, figure, number, run

FINAL_SHARE = 0.05
FINAL_TOLERANCE = 0.02
BAND = 0.01


def final_start(time):
    return time[-1] - FINAL_SHARE * (time[-1] - time[0])


def final_value(time, values):
    return wave.average(time, values, final_start(time), time[-1])


def last_entry(time, values, centre, half_width):
    """Time at which the signal last enters its band, time[0] if it never leaves, None if it ends outside."""
    outside = np.abs(values - centre) > half_width
    if not outside.any():
        return time[0]
    last = int(np.nonzero(outside)[0][-1])
    if last == values.size - 1:
        return None
    edge = centre + math.copysign(half_width, values[last] - centre)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def parser():
    result = argparse.ArgumentParser(prog="python -m frivga.settle", description=__doc__)
    result.add_argument("raw", help="raw file with one transient plot holding outp and outn")
    result.add_argument("--start", type=number, required=True, metavar="T0", help="time in s that settling counts from")
    result.add_argument("--vocm", type=number, required=True, help="common-mode reference in V")
    result.add_argument("--expect-dm", type=number, required=True, metavar="VDM",
                        help="expected differential output in V")
    result.add_argument("--mode", choices=("wakeup", "startup"), default="wakeup",
                        help="wakeup bands around the final values, startup around vocm and VDM")
    return result


def measure(argv):
    arguments = parser().parse_args(argv)
    vocm, expected = arguments.vocm, arguments.expect_dm
    if not (vocm > 0 and math.isfinite(vocm)):
        raise MeasurementError(f"vocm {vocm:g} V is not positive")
    if not (expected != 0 and math.isfinite(expected)):
        raise MeasurementError(f"expected differential output {expected:g} V leaves no band")

    plot = wave.transient(arguments.raw)
    time = plot.scale
    positive, negative = wave.signal(plot, "outp"), wave.signal(plot, "outn")
    start = arguments.start
    if not (time[0] <= start < time[-1]):
        raise MeasurementError(
            f"{arguments.raw}: T0 {start:.6g} s is outside the record {time[0]:.6g} to {time[-1]:.6g} s")

    signals = {"CM": (positive + negative) / 2, "DM": positive - negative}
    finals = {name: final_value(time, values) for name, values in signals.items()}
    targets = {"CM": vocm, "DM": expected}
    lines = []

    if arguments.mode == "wakeup":
        for name in signals:
            offset = (finals[name] - targets[name]) / abs(targets[name])
            if abs(offset) > FINAL_TOLERANCE:
                lines.append(
                    f"final {name} {finals[name]:.6g} V is {offset * 100:+.3g}% off {targets[name]:.6g} V, "
                    f"outside {FINAL_TOLERANCE * 100:g}%")
        bands = {name: (finals[name], BAND * abs(finals[name])) for name in signals}
    else:
        bands = {name: (targets[name], BAND * abs(targets[name])) for name in signals}

    entries = []
    if not lines:
        # the record from T0 on, with a sample placed at T0
        after = time > start
        window = np.concatenate(([start], time[after]))
        for name, values in signals.items():
            cut = np.concatenate(([np.interp(start, time, values)], values[after]))
            centre, half_width = bands[name]
            entry = last_entry(window, cut, centre, half_width)
            # a signal must stay in its band over the final stretch to count as settled
            if entry is None or entry > final_start(time):
                lines.append(
                    f"{name} is still outside {centre:.6g} V +- {half_width:.4g} V in the last "
                    f"{FINAL_SHARE * 100:g}% of the record")
            entries.append(entry)

    settle = math.nan if lines else (max(entries) - start) * 1e9
    own, own_lines = own_settling(time, signals, finals, targets, start)
    return [figure("settle_ns", settle), figure("settle_own_ns", own), figure("final_cm", finals["CM"]),
            figure("final_dm", finals["DM"])] + lines + own_lines


def own_settling(time, signals, finals, targets, start):
    """Settling into a band around each output's own final value, wherever that value lies.

    The half width is 1% of the expected level, not of the final one, so a
    latched or offset output is held to the same band as a good one.
    """
    after = time > start
    window = np.concatenate(([start], time[after]))
    entries, lines = [], []
    for name, values in signals.items():
        cut = np.concatenate(([np.interp(start, time, values)], values[after]))
        half_width = BAND * abs(targets[name])
        entry = last_entry(window, cut, finals[name], half_width)
        if entry is None or entry > final_start(time):
            lines.append(f"{name} never stays within {half_width:.4g} V of its own final {finals[name]:.6g} V")
        entries.append(entry)
    return (math.nan if lines else (max(entries) - start) * 1e9), lines


def main(argv=None):
    return run("frivga.settle", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
