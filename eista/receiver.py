"""What the receiver's ADC makes of out: sampling, quantizing, and the filter's own noise as a waveform."""

import numpy as np

from .records import RecordError, checked_trace


def sample(time, value, rate, start, length):
    """Instants and values of an ADC at rate samples per second from start over length seconds.

    Values between simulated points are interpolated linearly. Samples outside the simulated record are refused.
    """
    time, value = checked_trace(time, value, minimum_samples=2)
    if not (np.isfinite(rate) and rate > 0 and np.isfinite(length) and length > 0 and np.isfinite(start)):
        raise RecordError(f"no sampling at {rate:g} samples/s over {length:g} s")
    count = int(np.floor(length * rate + 1e-9)) + 1
    instants = start + np.arange(count) / rate
    if instants[0] < time[0] or instants[-1] > time[-1] + 1e-15:
        raise RecordError(f"samples from {instants[0]:.4g} to {instants[-1]:.4g} s reach past the record, "
                          f"{time[0]:.4g} to {time[-1]:.4g} s")
    return instants, np.interp(instants, time, value)


def quantize(value, bits, low, high):
    """Output codes of an ideal ADC of bits over low to high, and how many samples lay outside that range."""
    if not (isinstance(bits, (int, np.integer)) and 1 <= bits <= 24) or not high > low:
        raise RecordError(f"no ADC of {bits} bits over {low:g} to {high:g} V")
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise RecordError("samples that are not finite")
    levels = 2 ** bits
    codes = np.floor((value - low) / ((high - low) / levels))
    clipped = int(np.count_nonzero((codes < 0) | (codes >= levels)))
    return np.clip(codes, 0, levels - 1).astype(np.int64), clipped


def code_volts(codes, bits, low, high):
    """The centre of each code's input range."""
    return low + (np.asarray(codes, dtype=float) + 0.5) * (high - low) / 2 ** bits


def checked_density(frequency, density, band):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise RecordError("frequency and density must be one-dimensional, of equal length and at least 2 long")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density <= 0):
        raise RecordError("a noise density that is not finite and positive")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError("noise frequencies are not positive and rising")
    if not frequency[0] * (1 - 1e-9) <= band[0] < band[1] <= frequency[-1] * (1 + 1e-9):
        raise RecordError(f"band {band[0]:g} to {band[1]:g} Hz lies outside the density's "
                          f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, density


def density_at(frequency, density, points):
    """The density at points, interpolated on log-log axes as .noise sweeps by decade."""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def band_rms(frequency, density, band, points_per_decade=2000):
    """rms in V of a one-sided density in V/sqrt(Hz) over band."""
    frequency, density = checked_density(frequency, density, band)
    grid = np.geomspace(band[0], band[1], max(2, int(np.log10(band[1] / band[0]) * points_per_decade)))
    return float(np.sqrt(np.trapezoid(density_at(frequency, density, grid) ** 2, grid)))


def noise_waveform(frequency, density, step, count, seed, band):
    """count points, step seconds apart, of a periodic noise waveform whose spectrum follows density over band.

    Every frequency bin in band carries exactly its share of the density's power, at a phase drawn from seed,
    and no power lies outside band. The points are meant to be joined by straight lines (a PWL source), whose
    sinc^2 roll-off is taken out ahead.
    """
    frequency, density = checked_density(frequency, density, band)
    if count < 4 or count % 2 or not step > 0:
        raise RecordError(f"no waveform of {count} points {step:g} s apart")
    if band[1] >= 0.5 / step:
        raise RecordError(f"band edge {band[1]:g} Hz lies at or above half the point rate, {0.5 / step:g} Hz")
    bins = np.fft.rfftfreq(count, step)
    inside = (bins > 0) & (bins >= band[0]) & (bins <= band[1])
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"fewer than 2 bins of {bins[1]:g} Hz within {band[0]:g} to {band[1]:g} Hz")

    # one-sided power S^2 df per bin, as a cosine of amplitude sqrt(2 S^2 df)
    amplitude = np.sqrt(2 * density_at(frequency, density, bins[inside]) ** 2 * bins[1])
    amplitude /= np.sinc(bins[inside] * step) ** 2
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, np.count_nonzero(inside))
    spectrum = np.zeros(len(bins), dtype=complex)
    spectrum[inside] = amplitude * np.exp(1j * phase) * count / 2
    return np.fft.irfft(spectrum, count)


def pwl_rms(values):
    """rms of the periodic waveform that joins values by straight lines."""
    values = np.asarray(values, dtype=float)
    following = np.roll(values, -1)
    return float(np.sqrt(np.mean((values ** 2 + values * following + following ** 2) / 3)))


def pwl_source(name, plus, minus, values, step):
    """An ngspice PWL voltage source through values, step seconds apart from t = 0."""
    pairs = [f"{index * step:.9g} {value:.6g}" for index, value in enumerate(values)]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(lines) + ")\n"
