"""Parameters of model/frivga.va from block simulations at one corner.

The OTA of each range is fitted as A0 (1 + s/z) / ((1 + s/p1)(1 + s/(q2 p2)
+ (s/p2)^2)) up to twice the loop crossover of the range's lowest-gain code,
which crosses over highest. A Sanathanan-Koerner iteration gives one start,
exact on a response of that form, a reading of the curve gives another, and a
damped Gauss-Newton search fits log magnitude and unwrapped phase together
from each. The pair's input admittance is fitted in two parts, the Miller
share below the loop crossover of the highest-gain code and the conductance
that rises above it over the OTA's band. The ladder's summing node is solved
at every frequency from three runs (input, output and a current driven), so
its fractions and Thevenin resistance are the DC values and its capacitances
follow from the admittance by linear least squares. The large-signal terms
come from a slow ramp on the core's pair gates: the swing per side at the
ramp's ends gives the headroom toward each rail, and polynomials through the
first stage's output and the outputs give each stage's third-order term.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import raw
from .cli import MeasurementError, run

# core run of each range, and its lowest-gain code, which sets the fit band
RANGES = {"h": 7, "l": 3}
LOWEST = {"h": 4, "l": 0}
CODES = range(8)
FIT_BAND = (1e3, 1e9)
CROSSOVER_SPAN = 2.0
CAP_BAND = (10e6, 300e6)
SOURCE_OHMS = 50.0
SETTLE_BAND = 50.0
SWEEP_STEPS = 60
SEARCH_STEPS = 200
TOLERANCE = 1e-10
MAX_RMS_DB = 1.0
MAX_RMS_DEG = 6.0
LOSS_Q = (0.1, 10.0)
DC_BAND = 0.4
DC_DEGREE = 7
DC_POINTS = 30
DC_FLAT = 0.1


class FitError(MeasurementError):
    pass


def tap(code):
    return code - (code >= 4)


# dominant pole, zero and non-dominant pair

def ota(frequency, a0, p1, p2, q2, z):
    """A0 (1 + s/z) / ((1 + s/p1)(1 + s/(q2 p2) + (s/p2)^2)), frequencies in Hz."""
    f = np.asarray(frequency, dtype=float)
    x = f / p2
    return a0 * (1 + 1j * f / z) / ((1 + 1j * f / p1) * (1 - x**2 + 1j * x / q2))


def ota_phase(frequency, p1, p2, q2, z):
    f = np.asarray(frequency, dtype=float)
    x = f / p2
    return np.arctan(f / z) - np.arctan(f / p1) - np.arctan2(x / q2, 1 - x**2)


def measured_phase(response):
    phase = np.unwrap(np.angle(response))
    return phase - 2 * math.pi * np.round(phase[0] / (2 * math.pi))


def guess(frequency, response, phase):
    """A start read off the curve: the 3 dB point, the -135 deg point as the pair and a zero far above."""
    a0 = abs(response[0])
    below = np.nonzero(np.abs(response) < a0 / math.sqrt(2))[0]
    p1 = frequency[below[0]] if below.size else frequency[-1]
    past = np.nonzero(phase < -0.75 * math.pi)[0]
    p2 = frequency[past[0]] if past.size else 10 * frequency[-1]
    return a0, p1, max(p2, 2 * p1), 0.7, 100 * frequency[-1]


def initial_fit(frequency, response):
    """Sanathanan-Koerner: (n0 + n1 x) / (1 + d1 x + d2 x^2 + d3 x^3) with x = j f / f_ref."""
    reference = math.sqrt(frequency[0] * frequency[-1])
    x = 1j * frequency / reference
    weight = 1 / np.abs(response)
    previous = None
    for _ in range(SWEEP_STEPS):
        columns = np.stack([np.ones_like(x), x, -response * x, -response * x**2, -response * x**3], axis=1) * weight[:, None]
        target = response * weight
        matrix = np.concatenate([columns.real, columns.imag])
        right = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(matrix, axis=0)
        if not np.all(np.isfinite(scale)) or np.any(scale == 0):
            raise FitError("the rational fit has a degenerate column")
        solution = np.linalg.lstsq(matrix / scale, right, rcond=None)[0] / scale
        n0, n1, d1, d2, d3 = solution
        weight = 1 / np.abs((1 + d1 * x + d2 * x**2 + d3 * x**3) * response)
        if previous is not None and np.all(np.abs(solution - previous) <= 1e-9 * np.abs(solution) + 1e-300):
            break
        previous = solution
    else:
        raise FitError(f"the rational fit did not settle in {SWEEP_STEPS} passes")

    roots = np.roots([d3, d2, d1, 1]) * reference
    real = roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)]
    if np.any(roots.real >= 0) or not real.size or n0 <= 0 or n1 == 0:
        raise FitError(f"the rational fit has no three stable poles with a real one and a zero (poles {roots})")
    dominant = real[np.argmin(np.abs(real))]
    pair = np.delete(roots, np.argmin(np.abs(roots - dominant)))
    p2 = math.sqrt(abs((pair[0] * pair[1]).real))
    return n0, -dominant.real, p2, p2 / -(pair[0] + pair[1]).real, n0 / n1 * reference


def search(frequency, magnitude, phase, start):
    """Damped Gauss-Newton on log magnitude and phase from one start."""
    with np.errstate(all="ignore"):
        return _search(frequency, magnitude, phase, start)


def _search(frequency, magnitude, phase, start):
    ceiling = math.log(1e4 * frequency[-1])
    count = len(start)

    def residual(theta):
        if np.any(theta[:3] > ceiling) or abs(theta[3]) > math.log(100) or theta[4] == 0:
            return np.full(2 * frequency.size, np.inf)
        a0, p1, p2, q2 = np.exp(theta[:4])
        z = 1 / theta[4]
        model = ota(frequency, a0, p1, p2, q2, z)
        return np.concatenate([np.log(np.abs(model)) - magnitude, ota_phase(frequency, p1, p2, q2, z) - phase])

    theta = np.array([math.log(value) for value in start[:4]] + [1 / start[4]])
    scale = np.array([1.0] * 4 + [abs(theta[4])])
    damping = 1e-3
    error = residual(theta)
    cost = error @ error
    for _ in range(SEARCH_STEPS):
        jacobian = np.empty((error.size, count))
        for column in range(count):
            step = np.zeros(count)
            step[column] = 1e-7 * scale[column]
            jacobian[:, column] = (residual(theta + step) - residual(theta - step)) / (2 * step[column])
        if not np.all(np.isfinite(jacobian)):
            break
        jacobian *= scale
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            move = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient) * scale
            candidate = theta + move
            trial = residual(candidate)
            trial_cost = trial @ trial
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                move = np.zeros(count)
                break
        if not np.any(move):
            break
        converged = cost - trial_cost <= TOLERANCE * max(cost, 1e-30) and np.all(np.abs(move) <= 1e-8 * (np.abs(theta) + scale))
        theta, error, cost = candidate, trial, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged or cost < 1e-28:
            break
    else:
        raise FitError(f"the magnitude and phase fit did not converge in {SEARCH_STEPS} steps")
    return theta, error


def fit_ota(frequency, response, band=FIT_BAND):
    """A0, p1, p2, q2 and z (Hz, z < 0 in the right half plane) from an open-loop response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise FitError(f"{inside.sum()} points between {band[0]:g} and {band[1]:g} Hz, too few for the fit")
    frequency, response = frequency[inside], response[inside]
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the response holds values that are zero or not finite")
    if response[0].real <= 0:
        raise FitError("the response does not start in phase; check the signs of the drive and the outputs")

    magnitude = np.log(np.abs(response))
    phase = measured_phase(response)
    starts = [guess(frequency, response, phase)]
    try:
        starts.insert(0, initial_fit(frequency, response))
    except FitError:
        pass
    results = []
    for start in starts:
        try:
            results.append(search(frequency, magnitude, phase, start))
        except FitError as error:
            failure = error
    if not results:
        raise failure
    theta, error = min(results, key=lambda item: item[1] @ item[1])

    a0, p1, p2, q2 = np.exp(theta[:4])
    z = 1 / theta[4]
    if not all(math.isfinite(value) for value in (a0, p1, p2, q2, z)):
        raise FitError("the magnitude and phase fit ran away")
    if p1 > p2:
        raise FitError(f"the dominant pole {p1:.4g} Hz lies above the pair's {p2:.4g} Hz")
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(error[:frequency.size] ** 2))
    rms_deg = math.degrees(math.sqrt(np.mean(error[frequency.size:] ** 2)))
    if rms_db > MAX_RMS_DB or rms_deg > MAX_RMS_DEG:
        raise FitError(f"three poles and a zero miss the response by {rms_db:.3g} dB and {rms_deg:.3g} deg rms")
    return {"a0": float(a0), "p1": float(p1), "p2": float(p2), "q2": float(q2), "z": float(z),
            "rms_db": rms_db, "rms_deg": rms_deg}


# block results

def first_ac(path):
    plots = [plot for plot in raw.read(path) if plot.scale_name == "frequency"]
    if not plots:
        raise FitError(f"{path}: no AC plot")
    plot = plots[0]
    if plot.scale.size < 8 or np.any(np.diff(plot.scale) <= 0):
        raise FitError(f"{path}: the AC sweep has {plot.scale.size} points or a frequency that does not rise")
    return plot


def crossover(frequency, response, feedback):
    below = np.nonzero(np.abs(response) * feedback < 1)[0]
    if not below.size or below[0] == 0:
        raise FitError(f"the loop gain with a feedback fraction of {feedback:.4g} does not cross 0 dB in the sweep")
    return frequency[below[0]]


def core(path, feedback):
    """Open-loop gain and the pair's input admittance from the core bench.

    feedback holds the feedback fractions of the range's highest- and
    lowest-gain codes. The OTA is fitted up to a few times the loop crossover
    of the lowest-gain code, which crosses over highest, because three poles
    and a zero cannot follow the parasitic poles far above it as well.
    """
    plot = first_ac(path)
    frequency = plot.scale
    drive = plot.vector("v(gate_p)") - plot.vector("v(gate_n)")
    output = plot.vector("v(outp)") - plot.vector("v(outn)")
    response = output / drive
    low, high = (crossover(frequency, response, fraction) for fraction in sorted(feedback))
    top = CROSSOVER_SPAN * high
    result = fit_ota(frequency, response, (frequency[0], top))
    result["crossover"] = high
    admittance = -plot.vector("i(vdrive_p)") / plot.vector("v(gate_p)")
    what = f"{path}: pair input"
    result.update(pair_input(frequency, admittance, (frequency[0], low), what))
    result.update(pair_loss(frequency, admittance, result, (frequency[0], top), what))
    return result


def admittance_band(frequency, admittance, band, what):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8:
        raise FitError(f"{what}: {inside.sum()} points between {band[0]:g} and {band[1]:g} Hz, too few for the fit")
    y = admittance[inside]
    if not np.all(np.isfinite(y)) or np.any(y == 0):
        raise FitError(f"{what}: the admittance holds values that are zero or not finite")
    return 2j * math.pi * frequency[inside], y


def pair_input(frequency, admittance, band, what):
    """C in parallel with C_m in series with R_m, the pair's gate and its Miller share through the first stage.

    For a given tau = R_m C_m the admittance is linear in C and C_m, so tau is
    searched on a grid and then by golden section, each step a least-squares
    solve on the admittance relative to its own size.
    """
    s, y = admittance_band(frequency, admittance, band, what)
    size = np.abs(y)

    def solve(log_tau):
        columns = np.stack([s, s / (1 + s * math.exp(log_tau))], axis=1) / size[:, None]
        matrix = np.concatenate([columns.real, columns.imag])
        right = np.concatenate([(y / size).real, (y / size).imag])
        values, *_ = np.linalg.lstsq(matrix, right, rcond=None)
        error = matrix @ values - right
        return error @ error, values

    low, high = -math.log(2 * math.pi * band[1]) - 2, -math.log(2 * math.pi * band[0]) + 2
    grid = np.linspace(low, high, 200)
    costs = [solve(point)[0] for point in grid]
    best = int(np.argmin(costs))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        first, second = right - ratio * (right - left), left + ratio * (right - left)
        if solve(first)[0] < solve(second)[0]:
            right = second
        else:
            left = first
    log_tau = (left + right) / 2
    cost, (shunt, miller) = solve(log_tau)
    tau = math.exp(log_tau)
    if not (shunt > 0 and miller > 0) or not low < log_tau < high:
        raise FitError(f"{what}: the admittance is not a capacitor beside a series RC (C {shunt:.3g}, C_m {miller:.3g}, tau {tau:.3g})")
    return {"c_in": float(shunt), "c_miller": float(miller), "r_miller": float(tau / miller),
            "input_rms": float(math.sqrt(cost / (2 * y.size)))}


def pair_loss(frequency, admittance, slow, band, what):
    """The part c_loss of the gate capacitance that sits behind r_loss and l_loss in series.

    Above the loop crossover of the highest-gain code the pair's input
    conductance rises steeply toward a few hundred uS while its capacitance
    falls, which a series RLC branch follows and a series RC does not. The
    branch takes c_loss from C, so the capacitance below the resonance stays
    as pair_input found it. For a given resonance and Q what pair_input
    leaves is linear in c_loss, and it is fitted in siemens rather than
    relative to the admittance, because the summing node sees the admittance
    beside its own 1/rth.
    """
    s, y = admittance_band(frequency, admittance, band, what)
    rest = y - s * slow["c_in"] - s * slow["c_miller"] / (1 + s * slow["c_miller"] * slow["r_miller"])
    right = np.concatenate([rest.real, rest.imag])

    def solve(point):
        omega, quality = np.exp(point)
        lag = s / (quality * omega) + (s / omega) ** 2
        column = -s * lag / (1 + lag)
        matrix = np.concatenate([column.real, column.imag])
        value = float(matrix @ right / (matrix @ matrix))
        error = matrix * value - right
        return error @ error, value

    omegas = np.linspace(math.log(2 * math.pi * band[0]), math.log(2 * math.pi * band[1]) + 2, 120)
    qualities = np.linspace(math.log(LOSS_Q[0]), math.log(LOSS_Q[1]), 40)
    cost, point = min(((solve((omega, quality))[0], np.array([omega, quality])) for omega in omegas for quality in qualities),
                      key=lambda item: item[0])
    step = np.array([omegas[1] - omegas[0], qualities[1] - qualities[0]])
    while step.max() > 1e-6:
        moves = [point + move for move in np.diag(step)] + [point - move for move in np.diag(step)]
        trial_cost, trial = min(((solve(move)[0], move) for move in moves), key=lambda item: item[0])
        if trial_cost < cost:
            cost, point = trial_cost, trial
        else:
            step /= 2
    cost, loss = solve(point)
    omega, quality = np.exp(point)
    if not (0 < loss < slow["c_in"]) or not (omegas[0] < point[0] < omegas[-1] and qualities[0] < point[1] < qualities[-1]):
        raise FitError(f"{what}: no part of the gate capacitance {slow['c_in']:.3g} F sits behind a series RL "
                       f"(c_loss {loss:.3g} F, resonance {omega / (2 * math.pi):.3g} Hz, Q {quality:.3g})")
    return {"c_in": slow["c_in"] - loss, "c_loss": loss, "r_loss": float(1 / (quality * omega * loss)),
            "l_loss": float(1 / (omega**2 * loss)), "loss_rms": float(math.sqrt(cost / (2 * y.size)) / np.abs(y).max())}


def capacitance(frequency, admittance, band, what):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise FitError(f"{what}: too few points between {band[0]:g} and {band[1]:g} Hz")
    omega = 2 * math.pi * frequency[inside]
    value = float(omega @ admittance[inside].imag / (omega @ omega))
    if not math.isfinite(value) or value < 0:
        raise FitError(f"{what}: capacitance {value} is not a positive number")
    return value


def ladder(path):
    """Fractions, Thevenin resistance, lead and shunt capacitance of every code."""
    plot = first_ac(path)
    frequency = plot.scale
    codes = {}
    for code in CODES:
        def node(name):
            return plot.vector(f"v(xc{code}.{name})")

        drives = np.stack([np.stack([node(f"in{run}"), node(f"out{run}"), np.full(frequency.size, float(run == 3))], axis=-1)
                           for run in (1, 2, 3)], axis=1)
        sums = np.stack([node(f"sum{run}") for run in (1, 2, 3)], axis=1)
        try:
            from_input, from_output, impedance = np.linalg.solve(drives, sums[..., None])[..., 0].T
        except np.linalg.LinAlgError as error:
            raise FitError(f"{path}: the three runs of code {code} do not separate ({error})") from error
        admittance = 1 / impedance
        what = f"{path}: code {code}"
        total = capacitance(frequency, admittance, CAP_BAND, what)
        lead = capacitance(frequency, from_output * admittance, CAP_BAND, what + " lead")
        node_in = node("in1")[0].real
        a, b, rth = from_input[0].real, from_output[0].real, impedance[0].real
        if not (0 < a < 1 and 0 < b < 1 and rth > 0 and 0 < node_in < 1):
            raise FitError(f"{what}: fractions {a:.4g}, {b:.4g} and resistance {rth:.4g} are not those of a ladder")
        codes[code] = {"a": a, "b": b, "rth": rth, "c_total": total, "c_lead": lead,
                       "r_ladder": SOURCE_OHMS * node_in / (1 - node_in)}
    return codes


def core_dc(path):
    """Headroom toward each rail, the limit's knee and the first stage's third-order term from the ramp.

    The curvature is read where the differential output stays within DC_BAND
    of its crossing, from the first stage's output against the pair input and
    from the outputs against the first stage's output. The knee is the share of
    a plain tanh's third-order term, with that headroom, that the output stage
    does not show.
    """
    plots = [plot for plot in raw.read(path) if plot.scale_name == "time"]
    if len(plots) != 1:
        raise FitError(f"{path}: {len(plots)} transient plots, not one")
    plot = plots[0]
    drive = plot.vector("v(gate_p)") - plot.vector("v(gate_n)")
    first = plot.vector("v(xcore.o1p)") - plot.vector("v(xcore.o1n)")
    outp, outn = plot.vector("v(outp)"), plot.vector("v(outn)")
    output = outp - outn
    supply, vocm = plot.vector("v(vdd)"), plot.vector("v(vocm)")
    if any(np.iscomplexobj(value) for value in (drive, first, output)):
        raise FitError(f"{path}: the ramp is complex, not a transient")
    if drive.size < 2 * DC_POINTS or np.any(np.diff(drive) <= 0) or not np.all(np.isfinite(output)):
        raise FitError(f"{path}: the ramp has {drive.size} points or a pair input that does not rise")

    slope = np.gradient(output, drive)
    centre = int(np.argmin(np.abs(output)))
    gain = slope[centre]
    if gain <= 0 or output[0] >= 0 or output[-1] <= 0:
        raise FitError(f"{path}: the outputs do not rise through zero with the pair input; check the signs")
    if max(slope[0], slope[-1]) > DC_FLAT * gain:
        raise FitError(f"{path}: the outputs still move at the ramp's ends (slope {max(slope[0], slope[-1]):.4g} "
                       f"against {gain:.4g}), so the ramp does not reach the rails")

    inside = np.abs(output) <= DC_BAND
    if inside.sum() < DC_POINTS:
        raise FitError(f"{path}: {inside.sum()} points within {DC_BAND} V of the crossing, too few for the curvature")
    offset = np.interp(0, output, drive)
    middle = np.interp(0, output, first)
    fit = np.polynomial.polynomial.polyfit
    stage1 = fit(drive[inside] - offset, first[inside] - middle, DC_DEGREE)
    stage2 = fit(first[inside] - middle, output[inside], DC_DEGREE)
    if stage1[1] == 0 or stage2[1] == 0:
        raise FitError(f"{path}: a stage shows no gain")

    cm = float(np.interp(0, output, vocm))
    high = float(np.interp(0, output, supply)) - max(outp.max(), outn.max())
    low = min(outp.min(), outn.min())
    up, down = float(np.interp(0, output, supply)) - high - cm, cm - low
    if not (high > 0 and low > 0 and up > 0 and down > 0):
        raise FitError(f"{path}: the outputs reach {low:.4g} and {high:.4g} V from the rails about {cm:.4g} V")

    # the limit's differential third-order term is (1/3 - knee) (1/up^2 + 1/down^2) / 8
    second = stage2[3] / stage2[1] / stage2[1] ** 2
    knee = 1 / 3 + second / ((1 / up**2 + 1 / down**2) / 8)
    if knee < 0:
        raise FitError(f"{path}: the outputs bend harder than a tanh with {up:.4g} and {down:.4g} V of swing "
                       f"(knee {knee:.4g}), which the limit cannot hold")
    return {"headroom_high": float(high), "headroom_low": float(low), "knee": float(knee),
            "k3_first": float(-stage1[3] / stage1[1]), "a0_dc": float(stage1[1] * stage2[1])}


LINE = re.compile(r"^\s*settle_ns\s*=\s*(\S+)\s*$", re.MULTILINE)


def bias_settle(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no bias log")
    found = LINE.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise FitError(f"{path}: {len(found)} lines 'settle_ns = ...', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{path}: settle_ns is '{found[0]}', not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{path}: settle_ns is {value}")
    return value


# parameters

def parameters(core_high, core_low, ladder_codes, settle_ns, swing):
    values = {}
    for name, fit in (("h", core_high), ("l", core_low)):
        values[f"a0_{name}"] = fit["a0"]
        values[f"p1_{name}"] = fit["p1"]
        values[f"p2_{name}"] = fit["p2"]
        values[f"q2_{name}"] = fit["q2"]
        values[f"z_{name}"] = fit["z"]
    pairs = {"h": [code for code in CODES if code >= 4], "l": [code for code in CODES if code < 4]}
    for name, codes in pairs.items():
        lead = np.mean([ladder_codes[code]["c_lead"] for code in codes])
        shunt = np.mean([ladder_codes[code]["c_total"] - ladder_codes[code]["c_lead"] for code in codes])
        pair = core_high["c_in"] if name == "h" else core_low["c_in"]
        values[f"cf_{name}"] = float(lead)
        values[f"csum_{name}"] = float(shunt + pair)
        values[f"c_miller_{name}"] = (core_high if name == "h" else core_low)["c_miller"]
        values[f"r_miller_{name}"] = (core_high if name == "h" else core_low)["r_miller"]
        values[f"c_loss_{name}"] = (core_high if name == "h" else core_low)["c_loss"]
        values[f"r_loss_{name}"] = (core_high if name == "h" else core_low)["r_loss"]
        values[f"l_loss_{name}"] = (core_high if name == "h" else core_low)["l_loss"]
    values["r_ladder"] = float(np.mean([item["r_ladder"] for item in ladder_codes.values()]))
    for index in range(7):
        codes = [code for code in CODES if tap(code) == index]
        for key, label in (("a", "a"), ("b", "b"), ("rth", "rth")):
            values[f"{label}_{index}"] = float(np.mean([ladder_codes[code][key] for code in codes]))
    values["tau_wake"] = settle_ns * 1e-9 / math.log(SETTLE_BAND)
    for name in ("headroom_high", "headroom_low", "knee", "k3_first"):
        values[name] = swing[name]
    return values


def write_params(values, path, first_line):
    lines = [f"* {first_line}"] + [f".param {name}={value:.8g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no parameter file")
    found = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE))
    if not found:
        raise FitError(f"{path}: no .param line")
    try:
        return {name.lower(): float(value) for name, value in found.items()}
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None


def fit(ladder_raw, core_high_raw, core_low_raw, bias_log, core_dc_raw):
    codes = ladder(ladder_raw)
    high = core(core_high_raw, (codes[RANGES["h"]]["b"], codes[LOWEST["h"]]["b"]))
    low = core(core_low_raw, (codes[RANGES["l"]]["b"], codes[LOWEST["l"]]["b"]))
    return parameters(high, low, codes, bias_settle(bias_log), core_dc(core_dc_raw))


def parser():
    parser = argparse.ArgumentParser(prog="python -m frivga.model_fit", description=__doc__.split("\n")[0])
    parser.add_argument("--ladder", required=True, help="raw file of benches/blocks/ladder_ac.sp")
    parser.add_argument("--core-high", required=True, help="raw file of benches/blocks/core_ac.sp at code 7")
    parser.add_argument("--core-low", required=True, help="raw file of benches/blocks/core_ac.sp at code 3")
    parser.add_argument("--bias", required=True, help="log of benches/blocks/bias.sp")
    parser.add_argument("--core-dc", required=True, help="raw file of benches/blocks/core_dc.sp at code 7")
    parser.add_argument("--out", required=True, help="parameter include to write")
    parser.add_argument("--corner", default="")
    return parser


def measure(argv):
    args = parser().parse_args(argv)
    values = fit(args.ladder, args.core_high, args.core_low, args.bias, args.core_dc)
    corner = f" at {args.corner}" if args.corner else ""
    write_params(values, args.out, f"frivga model parameters fitted{corner} by python3 -m frivga.model_fit")
    return [f"{name} = {value:.6g}" for name, value in values.items()]


def main(argv=None):
    return run("python -m frivga.model_fit", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
