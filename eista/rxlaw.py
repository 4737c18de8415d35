"""Slope of the X-port resistance against bias current, on log axes."""

import numpy as np

from .records import RecordError


def exponent(bias, resistance):
    """Least-squares slope of ln R_x on ln I_bias."""
    bias = np.asarray(bias, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if bias.shape != resistance.shape or bias.ndim != 1:
        raise RecordError("bias and resistance must be one-dimensional and of equal length")
    if len(bias) < 3:
        raise RecordError(f"{len(bias)} points, at least 3 are needed")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(resistance))):
        raise RecordError("values that are not finite")
    if np.any(bias <= 0) or np.any(resistance <= 0):
        raise RecordError("bias currents and resistances must be positive")
    if np.ptp(np.log(bias)) < np.log(2):
        raise RecordError("the bias currents span less than a factor of 2")
    return float(np.polyfit(np.log(bias), np.log(resistance), 1)[0])
