"""Loop gain, crossover and margins from Middlebrook's double injection.

The first AC plot of each raw file is the sweep, and every later AC plot
holds check points at single frequencies. Plots with another scale, such as
an operating point saved beside the sweep, are passed over.

T must read within 90 deg of 0 deg at the first point of the sweep, so a
sign slip in tv or ti fails the read instead of moving the margin by 180 deg.
A sweep whose phase moves more than 90 deg between two points below the band's
top also fails, because its unwrapped phase could be off by 360 deg.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from . import raw
from .cli import MeasurementError, figure, number, run

CHECK_TOLERANCE_DB = 0.05
CHECK_FREQUENCY_TOLERANCE = 1e-6
EDGE_TOLERANCE = 1e-6
MAX_PHASE_STEP_DEG = 90.0


@dataclass
class Crossing:
    index: int
    frequency: float
    phase_deg: float

    @property
    def margin_deg(self):
        return 180.0 + self.phase_deg


@dataclass
class PhaseCrossing:
    frequency: float
    gain_db: float

    @property
    def margin_db(self):
        return -self.gain_db


@dataclass
class Loop:
    source: str
    frequency: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    checks: list = field(default_factory=list)


def loop_gain(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (tv * ti - 1.0) / (tv + ti + 2.0)


def unwrapped_phase(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def load(path, low, high):
    plots = [plot for plot in raw.read(path) if plot.scale_name == "frequency"]
    if not plots:
        raise MeasurementError(f"{path}: no AC plot")
    sweep, checks = plots[0], plots[1:]

    frequency = sweep.scale
    if frequency.size < 3:
        raise MeasurementError(f"{path}: the first AC plot has {frequency.size} points, not a sweep")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: sweep frequencies are not positive and rising")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"{path}: band {low:.6g} to {high:.6g} Hz reaches beyond the sweep "
            f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")

    gain = _finite_gain(sweep, path)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{path}: T is zero at {frequency[magnitude == 0][0]:.6g} Hz")
    gain_db = 20.0 * np.log10(magnitude)
    phase = unwrapped_phase(gain)

    if abs(phase[0]) >= 90.0:
        raise MeasurementError(
            f"{path}: T reads {phase[0]:.1f} deg at {frequency[0]:.6g} Hz, where a negative-feedback loop "
            f"reads near 0 deg, so either tv and ti have the wrong sign or the sweep must start lower")
    reach = min(np.searchsorted(frequency, high * (1 + EDGE_TOLERANCE)) + 1, frequency.size)
    steps = np.abs(np.diff(phase[:reach]))
    if steps.size and steps.max() > MAX_PHASE_STEP_DEG:
        worst = int(np.argmax(steps))
        raise MeasurementError(
            f"{path}: phase moves {steps[worst]:.1f} deg between {frequency[worst]:.6g} and "
            f"{frequency[worst + 1]:.6g} Hz, too far to unwrap, so the sweep needs more points")

    check_points = [(plot.scale, _finite_gain(plot, path)) for plot in checks]
    return Loop(str(path), frequency, gain_db, phase, check_points)


def _finite_gain(plot, path):
    gain = loop_gain(plot.vector("tv"), plot.vector("ti"))
    bad = ~np.isfinite(gain)
    if np.any(bad):
        raise MeasurementError(f"{path}: T is not finite at {plot.scale[bad][0]:.6g} Hz (tv + ti + 2 is zero)")
    return gain


def _level_crossings(x, y, level):
    above = y >= level
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = (level - y[k]) / (y[k + 1] - y[k])
        yield int(k), fraction


def _between(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


def gain_crossings(loop, low, high):
    logf = np.log10(loop.frequency)
    found = []
    for k, fraction in _level_crossings(logf, loop.gain_db, 0.0):
        frequency = 10.0 ** _between(logf, k, fraction)
        if low <= frequency <= high:
            phase = _between(loop.phase_deg, k, fraction)
            found.append(Crossing(len(found) + 1, frequency, phase))
    return found


def phase_crossings(loop, low, high):
    logf = np.log10(loop.frequency)
    found = []
    for k, fraction in _level_crossings(logf, loop.phase_deg, -180.0):
        frequency = 10.0 ** _between(logf, k, fraction)
        if low <= frequency <= high:
            found.append(PhaseCrossing(frequency, _between(loop.gain_db, k, fraction)))
    return found


def check(loop, crossing):
    nearest = None
    for frequencies, gains in loop.checks:
        for frequency, gain in zip(frequencies, gains):
            offset = abs(frequency - crossing.frequency) / crossing.frequency
            if nearest is None or offset < nearest[0]:
                nearest = (offset, frequency, gain)

    where = f"{loop.source}: crossing {crossing.index} at {crossing.frequency:.9e} Hz"
    if nearest is None or nearest[0] > CHECK_FREQUENCY_TOLERANCE:
        closest = "no check point at all" if nearest is None else f"the closest check point is at {nearest[1]:.9e} Hz"
        raise MeasurementError(f"{where} has no check point within {CHECK_FREQUENCY_TOLERANCE:g} of it ({closest})")
    reading = 20.0 * math.log10(abs(nearest[2]))
    if abs(reading) > CHECK_TOLERANCE_DB:
        raise MeasurementError(
            f"{where}: the check point reads {reading:+.4f} dB, not within {CHECK_TOLERANCE_DB} dB of 0 dB")


def _band(text):
    low, high = text
    if not (0 < low < high) or not math.isfinite(high):
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    return low, high


def parser():
    result = argparse.ArgumentParser(prog="python -m frivga.loop", description=__doc__.splitlines()[0])
    result.add_argument("raw", nargs="+", help="raw file of one loop, sweep first, then check points")
    result.add_argument("--band", nargs=2, type=number, required=True, metavar=("FLO", "FHI"),
                        help="frequency band in Hz searched for crossings")
    result.add_argument("--crossings", action="store_true",
                        help="print only the 0 dB crossings of the sweep")
    return result


def measure(argv):
    arguments = parser().parse_args(argv)
    low, high = _band(arguments.band)

    loops = []
    crossings = []
    for path in arguments.raw:
        loop = load(path, low, high)
        found = gain_crossings(loop, low, high)
        if not found:
            raise MeasurementError(
                f"{path}: |T| never crosses 0 dB between {low:.6g} and {high:.6g} Hz "
                f"(it reads {loop.gain_db.min():.2f} to {loop.gain_db.max():.2f} dB over the sweep)")
        loops.append(loop)
        crossings.append(found)

    if arguments.crossings:
        return [f"crossing = {crossing.frequency:.9e}" for found in crossings for crossing in found]

    for loop, found in zip(loops, crossings):
        for crossing in found:
            check(loop, crossing)

    worst = min((crossing for found in crossings for crossing in found),
                key=lambda crossing: (crossing.margin_deg, crossing.frequency))
    lines = [figure("fc_mhz", worst.frequency / 1e6), figure("pm_deg", worst.margin_deg)]

    phase = [item for loop in loops for item in phase_crossings(loop, low, high)]
    if phase:
        weakest = min(phase, key=lambda item: (item.margin_db, item.frequency))
        lines.append(figure("gm_db", weakest.margin_db))
    else:
        in_band = [crossing.phase_deg for found in crossings for crossing in found]
        for loop in loops:
            in_band.extend(loop.phase_deg[(loop.frequency >= low) & (loop.frequency <= high)])
        if min(in_band) > -180.0:
            lines.append("phase stays above -180 deg in the band, so there is no gain margin to read")
        else:
            lines.append("phase does not cross -180 deg in the band, so there is no gain margin to read")
    return lines


def main(argv=None):
    return run("frivga.loop", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
