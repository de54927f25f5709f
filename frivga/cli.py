import argparse
import re
import sys

from .raw import RawError

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasurementError(Exception):
    pass


def number(text):
    """A float, or a number with a SPICE scale suffix (20n, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def figure(name, value):
    return f"{name} = {value:.6g}"


def run(program, measure, argv):
    """Call measure(argv) and print its lines, or print why it failed and return 1.

    Lines are printed only once the whole measurement has succeeded, so a
    failure never leaves part of the figures behind.
    """
    try:
        lines = measure(argv)
    except (MeasurementError, RawError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
