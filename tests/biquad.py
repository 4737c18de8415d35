"""Step records of a known biquad from scipy.signal, independent of eista.stepfit."""

import numpy as np
from scipy import signal


def biquad_step(f0=1e6, q=0.707, buffer_pole_hz=None, amplitude=0.05, offset=1.2, delay=1e-6, sample=5e-9, end=11e-6):
    """w0^2 / (s^2 + s w0/q + w0^2), optionally followed by a first-order pole, stepped at delay.

    lsim needs evenly spaced times from the step on, so delay must be a whole number of samples.
    """
    start = round(delay / sample)
    assert abs(start * sample - delay) < 1e-6 * sample
    time = np.arange(round(end / sample) + 1) * sample
    w0 = 2 * np.pi * f0
    denominator = [1, w0 / q, w0 ** 2]
    if buffer_pole_hz is not None:
        denominator = np.polymul(denominator, [1 / (2 * np.pi * buffer_pole_hz), 1])
    _, response = signal.step(([w0 ** 2], denominator), T=time[:len(time) - start])
    return time, offset + amplitude * np.concatenate([np.zeros(start), response])
