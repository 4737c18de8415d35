"""Overshoot of a step response."""

import numpy as np

from .records import RecordError, checked_trace


def overshoot_pct(time, value, step_time, minimum_step=1e-3):
    """Peak beyond the final value, in percent of the step, for a rising or a falling step.

    The initial value is the mean before step_time, the final value the mean
    of the last tenth of the record.
    """
    t, y = checked_trace(time, value)
    before = y[t < step_time]
    after = y[t >= step_time]
    if len(before) < 2 or len(after) < 10:
        raise RecordError("the record must hold samples before and well after the step")
    final = np.mean(y[-max(2, len(y) // 10):])
    step = final - np.mean(before)
    if abs(step) < minimum_step:
        raise RecordError(f"flat: the step is {step * 1e3:.3g} mV")
    peak = np.max(after) if step > 0 else np.min(after)
    # a record with no overshoot may still round to a hair below zero
    return max(0.0, float(100 * (peak - final) / step))
