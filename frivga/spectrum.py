"""Harmonic distortion of a tone in a transient, read over whole periods."""

import argparse
import math
import sys

from . import wave
from .cli import MeasurementError, figure, number, run


def parser():
    result = argparse.ArgumentParser(prog="python -m frivga.spectrum", description=__doc__)
    result.add_argument("raw", help="raw file with one transient plot")
    result.add_argument("--freq", type=number, required=True, help="fundamental in Hz")
    result.add_argument("--from", dest="start", type=number, required=True, metavar="T0",
                        help="start of the read in s")
    result.add_argument("--periods", type=int, required=True, help="whole periods read from T0")
    result.add_argument("--harmonic", type=int, required=True, help="order K of the harmonic read")
    result.add_argument("--signal", default="outp-outn", help="one vector or the difference of two")
    return result


def measure(argv):
    arguments = parser().parse_args(argv)
    if arguments.harmonic < 2:
        raise MeasurementError(f"harmonic {arguments.harmonic} is not a harmonic; give 2 or more")
    if not (arguments.freq > 0 and math.isfinite(arguments.freq)):
        raise MeasurementError(f"fundamental {arguments.freq:g} Hz is not a frequency")
    if arguments.periods < 1:
        raise MeasurementError(f"{arguments.periods} periods is an empty window")

    plot = wave.transient(arguments.raw)
    values = wave.signal(plot, arguments.signal)
    fundamental, harmonic = wave.tones(plot, values, arguments.freq, arguments.start, arguments.periods,
                                       [1, arguments.harmonic])
    if fundamental == 0:
        raise MeasurementError(f"{arguments.raw}: no tone at {arguments.freq:.6g} Hz in '{arguments.signal}'")

    ratio = -math.inf if harmonic == 0 else 20 * math.log10(harmonic / fundamental)
    return [figure(f"hd{arguments.harmonic}_dbc", ratio), figure("fundamental_v", fundamental)]


def main(argv=None):
    return run("frivga.spectrum", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
