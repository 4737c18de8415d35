"""Total harmonic distortion from a coherent window of a transient."""

import numpy as np

from .records import RecordError, checked_trace

POINTS_PER_PERIOD = 256


def coherent_spectrum(time, value, frequency_hz, periods=5):
    """Magnitudes of the FFT bins over the last whole periods of the record.

    The window is resampled onto a uniform grid of whole periods, so the
    fundamental and every harmonic fall exactly on a bin (bin n of harmonic
    n / periods).
    """
    t, y = checked_trace(time, value)
    if not frequency_hz > 0:
        raise RecordError(f"fundamental of {frequency_hz} Hz")
    window = periods / frequency_hz
    if t[-1] - t[0] < window * (1 - 1e-9):
        raise RecordError(f"too short: {(t[-1] - t[0]) * frequency_hz:.3g} periods, {periods} are needed")
    count = periods * POINTS_PER_PERIOD
    grid = t[-1] - window + np.arange(count) * (window / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, y))) / count
    if spectrum[periods] <= 1e-12 * max(1.0, np.max(np.abs(y))):
        raise RecordError("no fundamental in the record")
    return t, spectrum


def thd_dbc(time, value, frequency_hz, periods=5, harmonics=9):
    """THD of the last whole periods of the record, harmonics 2 to harmonics + 1, in dBc."""
    t, spectrum = coherent_spectrum(time, value, frequency_hz, periods)
    window = periods / frequency_hz
    if np.count_nonzero((t >= t[-1] - window) & (t <= t[-1])) < 8 * periods * (harmonics + 1):
        raise RecordError("too few samples in the window for the harmonics asked for")
    bins = periods * np.arange(1, harmonics + 2)
    if bins[-1] >= len(spectrum):
        raise RecordError("harmonics above the resampled band")
    return float(10 * np.log10(np.sum(spectrum[bins[1:]] ** 2) / spectrum[bins[0]] ** 2))
