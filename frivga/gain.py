"""Gain error of a tone in a transient, read in one or more windows."""

import argparse
import math
import re
import sys

from . import wave
from .cli import MeasurementError, figure, number, run


def window(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"'{text}' is not T0:T1:GAIN_DB")
    return tuple(number(part) for part in parts)


def parser():
    result = argparse.ArgumentParser(prog="python -m frivga.gain", description=__doc__)
    result.add_argument("raw", help="raw file with one transient plot")
    result.add_argument("--freq", type=number, required=True, help="tone in Hz")
    result.add_argument("--input-amplitude", type=number, required=True, metavar="A",
                        help="peak amplitude of the input tone in V")
    result.add_argument("--window", type=window, action="append", required=True, metavar="T0:T1:GAIN_DB",
                        help="read from T0 to T1 in s against a nominal gain in dB; repeat for more")
    result.add_argument("--name", required=True, help="name of the worst error printed last")
    result.add_argument("--signal", default="outp-outn", help="one vector or the difference of two")
    return result


def measure(argv):
    arguments = parser().parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", arguments.name):
        raise MeasurementError(f"name '{arguments.name}' is not a figure name")
    if not (arguments.freq > 0 and math.isfinite(arguments.freq)):
        raise MeasurementError(f"tone {arguments.freq:g} Hz is not a frequency")
    if not (arguments.input_amplitude > 0 and math.isfinite(arguments.input_amplitude)):
        raise MeasurementError(f"input amplitude {arguments.input_amplitude:g} V is not positive")

    plot = wave.transient(arguments.raw)
    values = wave.signal(plot, arguments.signal)

    errors = []
    for index, (start, stop, nominal) in enumerate(arguments.window):
        wave.window(plot, start, stop)
        # a hair of slack so that a window of exactly N periods keeps its last one
        periods = math.floor((stop - start) * arguments.freq * (1 + 1e-9))
        if periods < 1:
            raise MeasurementError(
                f"{arguments.raw}: window {index} from {start:.6g} to {stop:.6g} s holds no whole period "
                f"of {arguments.freq:.6g} Hz")
        (amplitude,) = wave.tones(plot, values, arguments.freq, start, periods, [1])
        if amplitude == 0:
            raise MeasurementError(f"{arguments.raw}: window {index} holds no tone at {arguments.freq:.6g} Hz")
        errors.append(20 * math.log10(amplitude / arguments.input_amplitude) - nominal)

    worst = max(errors, key=lambda error: (abs(error), error))
    lines = [figure(f"error_{index}_db", error) for index, error in enumerate(errors)]
    return lines + [figure(arguments.name, worst)]


def main(argv=None):
    return run("frivga.gain", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
