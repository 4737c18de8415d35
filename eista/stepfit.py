"""Second-order low-pass step response and its least-squares fit."""

import dataclasses

import numpy as np
from scipy.optimize import least_squares

from .records import RecordError, checked_trace


@dataclasses.dataclass(frozen=True)
class StepFit:
    f0_hz: float
    q: float
    offset: float
    amplitude: float
    delay_s: float
    residual: float  # rms error over the amplitude


def unit_step(t, f0_hz, q):
    """Step response of w0^2 / (s^2 + s w0/q + w0^2), zero before t = 0."""
    t = np.asarray(t, dtype=float)
    w0 = 2 * np.pi * f0_hz
    zeta = 1 / (2 * q)
    tau = np.clip(w0 * t, 0, None)
    if abs(zeta - 1) < 1e-6:
        y = 1 - np.exp(-tau) * (1 + tau)
    else:
        root = np.sqrt(complex(zeta * zeta - 1))
        fast, slow = -zeta - root, -zeta + root
        y = (1 - (fast * np.exp(slow * tau) - slow * np.exp(fast * tau)) / (fast - slow)).real
    return np.where(t > 0, y, 0.0)


def _model(parameters, t):
    offset, amplitude, delay, log_f0, q = parameters
    return offset + amplitude * unit_step(t - delay, np.exp(log_f0), q)


def _first_crossing(t, y, level):
    above = np.nonzero(y >= level)[0]
    if not len(above):
        raise RecordError("the record never reaches its own final value")
    return t[above[0]]


def fit_step(time, value, minimum_amplitude=5e-3):
    """Fit offset, amplitude, delay, f0 and Q to a rising step.

    The record must start before the step and end settled. A falling, flat or
    non-finite record is refused rather than fitted.
    """
    t, y = checked_trace(time, value, minimum_samples=64)
    head = max(4, len(y) // 50)
    start = np.median(y[:head])
    end = np.median(y[-max(4, len(y) // 10):])
    step = end - start
    if abs(step) < minimum_amplitude:
        raise RecordError(f"flat: the step is {step * 1e3:.3g} mV, at least {minimum_amplitude * 1e3:.3g} mV is needed")
    if step < 0:
        raise RecordError(f"wrong sign: the record falls by {-step * 1e3:.3g} mV where a rising step is applied")

    # starting point from the 10 % and 90 % crossings of a Q = 0.707 response
    t10 = _first_crossing(t, y, start + 0.1 * step)
    t90 = _first_crossing(t, y, start + 0.9 * step)
    if t90 <= t10:
        raise RecordError("the step has no measurable rise time")
    f0_guess = 0.342 / (t90 - t10)
    delay_guess = t10 - 0.17 / f0_guess
    guess = [start, step, delay_guess, np.log(f0_guess), 0.707]
    span = t[-1] - t[0]
    lower = [start - abs(step), 0.2 * step, t[0] - span, np.log(1e3), 0.2]
    upper = [start + abs(step), 5 * step, t[-1], np.log(1e10), 5.0]
    guess = np.clip(guess, np.add(lower, 1e-12), np.subtract(upper, 1e-12))
    scale = abs(step)
    result = least_squares(lambda p: (_model(p, t) - y) / scale, guess, bounds=(lower, upper),
                           x_scale=[scale, scale, 1 / f0_guess, 1, 1], max_nfev=2000)
    if not result.success:
        raise RecordError(f"the fit did not converge: {result.message}")
    offset, amplitude, delay, log_f0, q = result.x
    residual = float(np.sqrt(np.mean(result.fun ** 2)))
    return StepFit(float(np.exp(log_f0)), float(q), float(offset), float(amplitude), float(delay), residual)
