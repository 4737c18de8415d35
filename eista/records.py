"""Reading and checking the sampled records that the benches write."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that can't be measured."""


def read_columns(path, columns=2):
    """The numeric columns of a whitespace table such as ngspice's wrdata writes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) < columns:
            raise RecordError(f"{path}:{number}: {len(values)} columns where {columns} are needed")
        rows.append(values[:columns])
    if not rows:
        raise RecordError(f"{path}: empty record")
    return np.array(rows).T


def checked_trace(time, value, minimum_samples=16):
    """time and value as float arrays, refused where a measurement would mean nothing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise RecordError("time and value must be one-dimensional and of equal length")
    if len(time) < minimum_samples:
        raise RecordError(f"too short: {len(time)} samples, at least {minimum_samples} are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("the record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time is not strictly increasing (unsorted, or columns swapped)")
    return time, value
