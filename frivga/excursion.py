"""Output levels around a power-down release: the common mode's drop and overshoot, the lowest output."""

import argparse
import sys

import numpy as np

from . import wave
from .cli import MeasurementError, figure, number, run


def span(text):
    low, separator, high = text.partition(":")
    if not separator:
        raise argparse.ArgumentTypeError(f"'{text}' is not LOW:HIGH")
    low, high = number(low), number(high)
    if not low < high:
        raise argparse.ArgumentTypeError(f"'{text}' is empty")
    return low, high


def parser():
    result = argparse.ArgumentParser(prog="python -m frivga.excursion", description=__doc__)
    result.add_argument("raw", help="raw file with one transient plot holding outp and outn")
    result.add_argument("--release", type=number, required=True, metavar="T", help="release time in s")
    result.add_argument("--before", type=number, required=True, metavar="SPAN",
                        help="stretch in s before the release over which the power-down level is averaged")
    result.add_argument("--window", type=span, required=True, metavar="LOW:HIGH",
                        help="common-mode window in V that must hold from its first entry on")
    return result


def measure(argv):
    arguments = parser().parse_args(argv)
    release, before = arguments.release, arguments.before
    low, high = arguments.window
    if not before > 0:
        raise MeasurementError(f"power-down stretch {before:g} s is not positive")

    plot = wave.transient(arguments.raw)
    time = plot.scale
    positive, negative = wave.signal(plot, "outp"), wave.signal(plot, "outn")
    if time[0] > release - before:
        raise MeasurementError(
            f"{arguments.raw}: the record starts at {time[0]:.6g} s, later than {before * 1e9:.4g} ns "
            f"before the release at {release:.6g} s")
    if release >= time[-1]:
        raise MeasurementError(f"{arguments.raw}: the record ends at {time[-1]:.6g} s, before the release")

    common = (positive + negative) / 2
    level = wave.average(time, common, release - before, release)

    # the record from the release on, with a sample placed at the release
    after = time > release
    cut = {name: np.concatenate(([np.interp(release, time, values)], values[after]))
           for name, values in (("cm", common), ("outp", positive), ("outn", negative))}
    lowest, highest = cut["cm"].min(), cut["cm"].max()
    lines = [figure("cm_pd", level), figure("cm_min", lowest), figure("cm_max", highest),
             figure("cm_drop", max(level - lowest, 0.0)),
             figure("out_min", min(cut["outp"].min(), cut["outn"].min()))]

    inside = np.nonzero((cut["cm"] >= low) & (cut["cm"] <= high))[0]
    if inside.size == 0:
        lines.append(f"CM never enters {low:.6g} to {high:.6g} V after the release")
    else:
        entered = cut["cm"][inside[0]:]
        lines += [figure("cm_entered_min", entered.min()), figure("cm_entered_max", entered.max())]
    return lines


def main(argv=None):
    return run("frivga.excursion", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
