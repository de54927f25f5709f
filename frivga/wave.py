import re

import numpy as np

from . import raw
from .cli import MeasurementError

# Linear resampling shrinks a tone by about (2 pi / steps per period)^2 / 12,
# 0.007 dB at 64 steps, and 32 steps per period of a harmonic keep a -60 dBc
# read within about 0.2 dB, so records with longer steps are refused.
STEPS_PER_PERIOD = 64
STEPS_PER_HARMONIC_PERIOD = 32


def transient(path):
    plots = [plot for plot in raw.read(path) if plot.scale_name == "time"]
    if len(plots) != 1:
        raise MeasurementError(f"{path}: holds {len(plots)} transient plots, not one")
    plot = plots[0]
    if plot.scale.size < 2 or np.any(np.diff(plot.scale) < 0):
        raise MeasurementError(f"{path}: garbled raw file (time does not rise)")
    return plot


def average(time, values, start, stop):
    """Mean of a sampled signal from start to stop, with samples placed at both ends."""
    inside = (time > start) & (time < stop)
    stretch = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(stretch)) / (stop - start)


def signal(plot, expression):
    terms = _split(expression)
    values = [plot.vector(term) for term in terms]
    if any(np.iscomplexobj(value) for value in values):
        raise MeasurementError(f"{plot.source}: '{expression}' is complex, not a transient signal")
    return values[0] if len(values) == 1 else values[0] - values[1]


def _split(expression):
    depth = 0
    for index, character in enumerate(expression):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "-" and depth == 0 and index > 0:
            terms = [expression[:index].strip(), expression[index + 1:].strip()]
            break
    else:
        terms = [expression.strip()]
    if not all(re.fullmatch(r"[\w#.:()]+", term) for term in terms):
        raise MeasurementError(f"signal '{expression}' is neither a vector nor a difference of two")
    return terms


def edges(time, values, level):
    """Rising and falling crossings of a level, each placed between its two samples."""
    above = values >= level
    found = []
    for start, stop in ((False, True), (True, False)):
        index = np.nonzero((above[:-1] == start) & (above[1:] == stop))[0]
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def window(plot, start, stop):
    time = plot.scale
    slack = 1e-9 * (time[-1] - time[0])
    if not (start >= time[0] - slack and stop <= time[-1] + slack and stop > start):
        raise MeasurementError(
            f"{plot.source}: window {start:.6g} to {stop:.6g} s is not inside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")


def tones(plot, values, frequency, start, periods, orders):
    """Peak amplitudes of the given harmonics over whole periods from start.

    The record is resampled onto a uniform grid of exactly that many periods,
    so every harmonic falls on a DFT bin and the DC is left in bin 0.
    """
    if periods < 1 or frequency <= 0:
        raise MeasurementError(f"{plot.source}: no whole period of {frequency:.6g} Hz to read")
    stop = start + periods / frequency
    window(plot, start, stop)

    time = plot.scale
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), time.size - 1)
    step = np.diff(time[first:last + 1]).max()
    highest = max(orders)
    limit = 1.0 / (max(STEPS_PER_PERIOD, STEPS_PER_HARMONIC_PERIOD * highest) * frequency)
    if step > limit * (1 + 1e-9):
        read = f"harmonic {highest} of {frequency:.6g} Hz" if highest > 1 else f"a tone at {frequency:.6g} Hz"
        raise MeasurementError(
            f"{plot.source}: the record steps {step * 1e9:.4g} ns inside the window, longer than the "
            f"{limit * 1e9:.4g} ns that a read of {read} allows")

    count = max(1024, 16 * STEPS_PER_HARMONIC_PERIOD * max(orders)) * periods
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    spectrum = np.fft.rfft(samples)
    return [2.0 * abs(spectrum[order * periods]) / count for order in orders]
