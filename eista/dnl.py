"""Step linearity of the bias DAC's outputs."""

import numpy as np

from .records import RecordError
from .trim import HIGHEST_CODE, LOWEST_CODE

REFERENCE_CODE = 64


def worst_step(codes, reference, outputs):
    """Largest |step / LSB - 1| over the used codes, with LSB = reference / 64.

    codes, reference and each of outputs are arrays over the same runs; returns the
    departure in LSB, the upper code of its step and the output's index."""
    codes = np.asarray(codes, dtype=float)
    reference = np.asarray(reference, dtype=float)
    outputs = [np.asarray(output, dtype=float) for output in outputs]
    if not outputs:
        raise RecordError("no output currents")
    for values in (codes, reference, *outputs):
        if values.shape != codes.shape:
            raise RecordError("codes and currents differ in length")
        if not np.all(np.isfinite(values)):
            raise RecordError("the record holds values that are not finite")
    expected = np.arange(LOWEST_CODE, HIGHEST_CODE + 1)
    if codes.shape != expected.shape or np.any(codes != expected):
        raise RecordError(f"codes must run from {LOWEST_CODE} to {HIGHEST_CODE} in steps of one")
    if np.any(reference <= 0):
        raise RecordError("reference current is not positive")
    for output in outputs:
        if np.any(output <= 0):
            raise RecordError("output current is not positive (wrong sign, or a pin not driven)")

    lsb = reference / REFERENCE_CODE
    worst = (-1.0, 0, 0)
    for index, output in enumerate(outputs):
        departure = np.abs(np.diff(output) / lsb[1:] - 1)
        step = int(np.argmax(departure))
        if departure[step] > worst[0]:
            worst = (float(departure[step]), int(codes[step + 1]), index)
    return worst
