"""Trim code choice from one measured step response."""

import math

from .constants import ALPHA, FIT_TO_PHASE
from .records import RecordError
from .stepfit import fit_step

TARGET_HZ = 1.0e6
# the trimmed f0 must land within this share of the target
WINDOW = 0.03
NOMINAL_CODE = 64
LOWEST_CODE = 14
HIGHEST_CODE = 255

# the Q the filter can have
Q_RANGE = (0.4, 1.2)
RESIDUAL_BOUND = 0.0025
SETTLED_PERIODS = 2.0


class TrimError(RecordError):
    """A step response that gives no code."""


def choose_code(f0_hz, code=NOMINAL_CODE, alpha=ALPHA, target_hz=TARGET_HZ, window=WINDOW):
    """The used code nearest the target for a filter measured at f0_hz with this code.

    Past the end of the law the end code is returned while it still lands within the window. An f0 that no
    used code brings within the window by the law is refused, never clamped.
    """
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise TrimError(f"code {code} is outside the used codes {LOWEST_CODE} to {HIGHEST_CODE}")
    lowest_hz = target_hz * (1 - window) * (code / HIGHEST_CODE) ** alpha
    highest_hz = target_hz * (1 + window) * (code / LOWEST_CODE) ** alpha
    if not lowest_hz <= f0_hz <= highest_hz:
        raise TrimError(f"f0 of {f0_hz:.4g} Hz lies outside {lowest_hz:.4g} to {highest_hz:.4g} Hz, from which codes "
                        f"{LOWEST_CODE} to {HIGHEST_CODE} bring it within {window:.0%} of {target_hz:.4g} Hz from code {code}")
    ideal = code * (target_hz / f0_hz) ** (1 / alpha)

    # nearest in f0, so the two neighbours are compared on the law itself
    below = min(max(math.floor(ideal), LOWEST_CODE), HIGHEST_CODE - 1)
    error = lambda candidate: abs(math.log(f0_hz * (candidate / code) ** alpha / target_hz))
    return min((below, below + 1), key=error)


def trim(time, value, code=NOMINAL_CODE, alpha=ALPHA, fit_to_phase=FIT_TO_PHASE):
    """Fit the step at out and return (code, fit). Refuses any fit that can't be the filter's.

    The filter is not exactly second order, so the fitted f0 is divided by
    fit_to_phase to give the -90 degree crossing that defines f0.
    """
    fit = fit_step(time, value)
    if fit.residual > RESIDUAL_BOUND:
        raise TrimError(f"the fit leaves {fit.residual:.2%} rms of the step, more than {RESIDUAL_BOUND:.2%} "
                        "(noisy, clipped or not a second-order step)")
    if not Q_RANGE[0] <= fit.q <= Q_RANGE[1]:
        raise TrimError(f"fitted Q of {fit.q:.3g} lies outside {Q_RANGE[0]} to {Q_RANGE[1]}")
    settled = (float(time[-1]) - fit.delay_s) * fit.f0_hz
    if settled < SETTLED_PERIODS:
        raise TrimError(f"too short: the record ends {settled:.2g} periods after the step, "
                        f"at least {SETTLED_PERIODS:g} are needed")
    return choose_code(fit.f0_hz / fit_to_phase, code, alpha), fit
