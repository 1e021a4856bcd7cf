"""Sections of the channel model and their fit to a block's AC response."""

import math
from dataclasses import dataclass, field

import numpy as np

from measure import MeasureError

# Fits work in s / (2 pi FREQ_SCALE), which keeps the coefficients near 1.
FREQ_SCALE = 1e9

# Poles and pair frequencies are held at or below 1 THz, a thousand times the top of the fitted
# band. A response that needs no more poles than it has leaves one free, and the search can push it
# to 1e25 Hz or beyond, where the model's internal node no longer solves in ngspice.
LOG_LIMIT = math.log(1e12 / FREQ_SCALE)


@dataclass
class Section:
    """gain prod (1 + s/wz) / (prod (1 + s/wp) prod (1 + s/(q w0) + s^2/w0^2)), frequencies in Hz.

    A negative zero lies in the right half-plane.
    """

    gain: float
    zeros: list = field(default_factory=list)
    poles: list = field(default_factory=list)
    pairs: list = field(default_factory=list)

    def response(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        h = self.gain * np.ones_like(s)
        for zero in self.zeros:
            h = h * (1 + s / zero)
        for pole in self.poles:
            h = h / (1 + s / pole)
        for natural, q in self.pairs:
            h = h / (1 + s / (q * natural) + (s / natural) ** 2)
        return h


@dataclass
class Fit:
    section: Section
    error_db: float
    error_deg: float


def fit_section(freq, response, zeros=1, poles=1, pairs=1, start=None, anchor=1e-3, weight=None):
    """Least-squares fit of a stable Section of the given shape to a sampled response.

    A linear Sanathanan-Koerner fit of the rational function gives the start, with unstable
    roots mirrored into the left half-plane. A Levenberg-Marquardt search on the log of model
    over data then sets gain, real zeros, poles and pairs, all poles kept stable.

    A Section of the same shape given as start is also an anchor: every parameter but the gain
    is held to it with the weight anchor. Two responses that differ a little then get fits
    that differ only where the data ask for it, and not along the directions in which the
    fit is nearly free.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("fit: frequency and response differ in shape")
    unknowns = 1 + zeros + poles + 2 * pairs
    if freq.size < unknowns + 2:
        raise MeasureError(f"fit: {freq.size} points for {unknowns} unknowns")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("fit: the response holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("fit: frequencies must be positive and increasing")
    if np.any(response == 0):
        raise MeasureError("fit: the response is zero at some frequency")

    weight = np.ones(freq.size) if weight is None else np.asarray(weight, dtype=float)
    if weight.shape != freq.shape or np.any(weight <= 0):
        raise MeasureError("fit: weights must be positive, one a frequency")

    s = 1j * freq / FREQ_SCALE
    order = poles + 2 * pairs
    if start is None:
        theta = _to_theta(_linear_start(s, response, zeros, order), zeros, poles, pairs)
        reference = None
    else:
        theta = _from_section(start, zeros, poles, pairs)
        reference = (theta.copy(), anchor)

    theta = _levenberg_marquardt(theta, s, response, weight, zeros, poles, pairs, reference)
    section = _to_section(theta, zeros, poles, pairs)

    ratio = section.response(freq) / response
    return Fit(section,
               float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
               float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def _linear_start(s, response, numerator, order, iterations=8):
    """Sanathanan-Koerner iterations: numerator and denominator coefficients, lowest power first."""
    weight = 1 / np.abs(response)
    denominator = np.ones_like(response)
    for _ in range(iterations):
        scaled = weight / np.abs(denominator)
        columns = [s**k for k in range(numerator + 1)] + [-response * s**k for k in range(1, order + 1)]
        matrix = np.stack(columns, axis=1) * scaled[:, None]
        target = response * scaled
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator_coefficients = solution[: numerator + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[numerator + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], s)
    return numerator_coefficients, denominator_coefficients


def _to_theta(start, zeros, poles, pairs):
    """Start values: gain, zero time constants, log pole and pair frequencies, log q."""
    numerator, denominator = start
    gain = numerator[0]
    if gain == 0 or not np.isfinite(gain):
        raise MeasureError("fit: the linear start has no gain")
    theta = [gain]

    # A complex pair of zeros starts as two real ones of the same size.
    zero_roots = np.roots(numerator[::-1]) if zeros else np.array([])
    constants = [-1 / root.real if abs(root.imag) < 1e-9 * abs(root) else 1 / abs(root)
                 for root in zero_roots if abs(root) > 0]
    constants += [0.0] * (zeros - len(constants))
    theta += constants

    # Roots in scaled units, mirrored into the left half-plane
    roots = np.roots(denominator[::-1]) if len(denominator) > 1 else np.array([])
    roots = -np.abs(roots.real) + 1j * roots.imag
    roots = [root if abs(root) > 0 else -1e-3 for root in roots]
    # a leading coefficient of zero loses roots; they start far above the band
    roots += [-100.0 + 0j] * (poles + 2 * pairs - len(roots))
    roots = sorted(roots, key=lambda root: (abs(root.imag) > 1e-9 * abs(root), abs(root)))

    # the real roots of lowest frequency become the single poles, the rest pairs in order
    single = [-root.real for root in roots[:poles]]
    rest = roots[poles:]
    theta += [math.log(max(pole, 1e-6)) for pole in single]
    for first, second in zip(rest[0::2], rest[1::2]):
        natural = math.sqrt(abs(first * second))
        damping = -(first + second).real
        q = natural / damping if damping > 0 else 0.5
        theta += [math.log(max(natural, 1e-6)), math.log(min(max(q, 1e-3), 1e3))]
    return np.array(theta, dtype=float)


def _from_section(section, zeros, poles, pairs):
    if (len(section.zeros), len(section.poles), len(section.pairs)) != (zeros, poles, pairs):
        raise MeasureError("fit: the start has another shape")
    theta = [section.gain] + [0.0 if math.isinf(zero) else FREQ_SCALE / zero for zero in section.zeros]
    theta += [math.log(pole / FREQ_SCALE) for pole in section.poles]
    for natural, q in section.pairs:
        theta += [math.log(natural / FREQ_SCALE), math.log(q)]
    return np.array(theta, dtype=float)


def _to_section(theta, zeros, poles, pairs):
    gain = float(theta[0])
    index = 1
    zero_list = [math.inf if theta[index + k] == 0 else FREQ_SCALE / float(theta[index + k]) for k in range(zeros)]
    index += zeros
    single = [FREQ_SCALE * math.exp(min(theta[index + k], LOG_LIMIT)) for k in range(poles)]
    index += poles
    pair_list = []
    for _ in range(pairs):
        pair_list.append((FREQ_SCALE * math.exp(min(theta[index], LOG_LIMIT)), math.exp(theta[index + 1])))
        index += 2
    return Section(gain, zero_list, single, pair_list)


def _residual(theta, s, response, zeros, poles, pairs):
    index = 1
    model = theta[0] * np.ones_like(s)
    for _ in range(zeros):
        model = model * (1 + s * theta[index])
        index += 1
    # A trial step can take a log-frequency out of range: np.exp gives inf there, and the cost
    # rejects the step, where math.exp would raise.
    for _ in range(poles):
        model = model / (1 + s / np.exp(min(theta[index], LOG_LIMIT)))
        index += 1
    for _ in range(pairs):
        natural, q = np.exp(min(theta[index], LOG_LIMIT)), np.exp(theta[index + 1])
        model = model / (1 + s / (q * natural) + (s / natural) ** 2)
        index += 2
    difference = np.log(model / response)
    return np.concatenate([difference.real, difference.imag])


def _levenberg_marquardt(theta, s, response, weight, zeros, poles, pairs, reference=None, iterations=200):
    def cost(values):
        with np.errstate(all="ignore"):
            residual = np.tile(weight, 2) * _residual(values, s, response, zeros, poles, pairs)
            if reference is not None:
                residual = np.concatenate([residual, reference[1] * (values[1:] - reference[0][1:])])
        return residual, float(residual @ residual) if np.all(np.isfinite(residual)) else math.inf

    residual, best = cost(theta)
    if not math.isfinite(best):
        raise MeasureError("fit: the start of the search gives no finite response")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((residual.size, theta.size))
        for k in range(theta.size):
            step = 1e-7 * max(1.0, abs(theta[k]))
            shifted = theta.copy()
            shifted[k] += step
            jacobian[:, k] = (cost(shifted)[0] - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = theta + change
            trial_residual, trial_cost = cost(trial)
            if trial_cost < best:
                relative = (best - trial_cost) / max(best, 1e-300)
                theta, residual, best = trial, trial_residual, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or relative < 1e-12:
            break
    return theta
