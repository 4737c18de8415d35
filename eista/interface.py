"""Interface figures from the sweeps of the datasheet benches, printed through python3 -m eista.post KIND FILE..."""

import numpy as np

from .records import RecordError, read_columns


def checked_sweep(level, value, minimum_points=16):
    """level and value as float arrays, the sweep strictly rising and finite."""
    level = np.asarray(level, dtype=float)
    value = np.asarray(value, dtype=float)
    if level.ndim != 1 or level.shape != value.shape:
        raise RecordError("the sweep and its values must be one-dimensional and of equal length")
    if len(level) < minimum_points:
        raise RecordError(f"too short: {len(level)} points, at least {minimum_points} are needed")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(value))):
        raise RecordError("the sweep holds values that are not finite")
    if np.any(np.diff(level) <= 0):
        raise RecordError("the sweep is not strictly rising (unsorted, or columns swapped)")
    return level, value


def linear_range(level, value, center, tolerance=0.1):
    """Ends of the span around center over which d value / d level stays within tolerance of its value at center.

    Returns the lowest and highest level of that span, the value at each and
    the slope at center. The span is contiguous and holds center, and its ends
    lie on points of the sweep.
    """
    x, y = checked_sweep(level, value)
    if not x[0] < center < x[-1]:
        raise RecordError(f"the sweep from {x[0]:.4g} to {x[-1]:.4g} does not hold {center:.4g}")
    slope = np.gradient(y, x)
    reference = float(np.interp(center, x, slope))
    if abs(reference) < 1e-12 * max(1.0, np.max(np.abs(y)) / (x[-1] - x[0])):
        raise RecordError("flat: no slope at the center")
    inside = np.abs(slope / reference - 1) <= tolerance
    start = int(np.argmin(np.abs(x - center)))
    if not inside[start]:
        raise RecordError("the slope moves by more than the tolerance right at the center")
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    high = start
    while high < len(x) - 1 and inside[high + 1]:
        high += 1
    return float(x[low]), float(x[high]), float(y[low]), float(y[high]), reference


def _crossing(x, share, fraction, last):
    """Level where share reaches fraction, by linear interpolation, the first such rise or the last."""
    above = share >= fraction
    if not above.any() or above.all():
        raise RecordError(f"the current never passes {fraction:.0%} of its step")
    if last:
        index = int(np.flatnonzero(~above)[-1])
        if index == len(x) - 1:
            raise RecordError(f"the current ends below {fraction:.0%} of its step")
        below, over = index, index + 1
    else:
        over = int(np.flatnonzero(above)[0])
        below = over - 1
    t = (fraction - share[below]) / (share[over] - share[below])
    return float(x[below] + t * (x[over] - x[below]))


def switching_levels(level, current, minimum_step=1e-9):
    """VIL max, threshold and VIH min of one pin from a rising sweep of its input level.

    The share of the step runs from 0 at the lowest level to 1 at the highest,
    whichever way the current moves. VIL is where the share first reaches 10%,
    the threshold where it first reaches 50%, and VIH where it last rises
    through 90%, so a current that wanders back widens the band.
    """
    x, i = checked_sweep(level, current)
    step = i[-1] - i[0]
    if abs(step) < minimum_step:
        raise RecordError(f"no step: the current moves by {step:.3g} A over the sweep")
    share = (i - i[0]) / step
    return _crossing(x, share, 0.1, False), _crossing(x, share, 0.5, False), _crossing(x, share, 0.9, True)


def worst_levels(sweeps):
    """Lowest VIL, lowest and highest threshold and highest VIH over the pins' sweeps."""
    if not sweeps:
        raise RecordError("no pin was swept")
    levels = [switching_levels(level, current) for level, current in sweeps]
    return (min(row[0] for row in levels), min(row[1] for row in levels),
            max(row[1] for row in levels), max(row[2] for row in levels))


def load_limit(rows, gain_db=0.5, bandwidth=0.1, overshoot_pct=10.0):
    """The heaviest load that holds, with every lighter one, the limits against the lightest load.

    rows are (load, milder, gain_db, f3db_hz, overshoot_pct), where milder
    orders the loads from the lightest up (the capacitance, or the
    conductance of a resistor). The lightest row is the reference for the
    gain and the -3 dB frequency, and must hold the overshoot limit itself.
    A sweep whose heaviest load still holds gives no limit.
    """
    if len(rows) < 2:
        raise RecordError(f"{len(rows)} loads, at least 2 are needed")
    table = sorted(rows, key=lambda row: row[1])
    if len({row[1] for row in table}) != len(table):
        raise RecordError("two rows hold the same load")
    for row in table:
        if not all(np.isfinite(row[1:])) or row[3] <= 0:
            raise RecordError(f"the row of load {row[0]:.4g} holds no valid figure")
    reference = table[0]
    held = None
    for row in table:
        if abs(row[2] - reference[2]) > gain_db or abs(row[3] / reference[3] - 1) > bandwidth or row[4] >= overshoot_pct:
            break
        held = row
    if held is None:
        raise RecordError("the lightest load already misses a limit")
    if held is table[-1]:
        raise RecordError(f"the heaviest load of the sweep ({held[0]:.4g}) still holds, so the sweep gives no limit")
    return held[0]


def read_load_rows(path, kind):
    """The rows that the load deck echoes into its log: load_row KIND load gain_db f3db_hz overshoot_pct."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["load_row", kind]:
            continue
        try:
            load, gain, f3db, overshoot = (float(word) for word in words[2:6])
        except ValueError:
            raise RecordError(f"{path}: garbled row {line.strip()[:60]!r}") from None
        if len(words) != 6:
            raise RecordError(f"{path}: garbled row {line.strip()[:60]!r}")
        milder = load if kind == "c" else 1 / load
        rows.append((load, milder, gain, f3db, overshoot))
    return rows


def print_range(arguments):
    # columns in pairs, each after the sweep variable (in less vcm): out, node b, vcm
    offset, out, _, core, _, vcm = read_columns(arguments.files[0], columns=6)
    vcm = float(np.mean(vcm))
    low, high, out_low, out_high, gain = linear_range(offset, out, 0.0)
    print(f"in_low_v = {vcm + low:.4f}")
    print(f"in_high_v = {vcm + high:.4f}")
    print(f"in_low_vcm_mv = {low * 1e3:.1f}")
    print(f"in_high_vcm_mv = {high * 1e3:.1f}")
    print(f"out_low_v = {out_low:.4f}")
    print(f"out_high_v = {out_high:.4f}")
    print(f"out_gain = {gain:.4f}")
    low, high, _, _, _ = linear_range(offset, core, 0.0)
    print(f"core_in_low_v = {vcm + low:.4f}")
    print(f"core_in_high_v = {vcm + high:.4f}")


def print_pins(arguments):
    for kind, paths in (("code", arguments.code), ("refsel", arguments.refsel), ("pd", arguments.pd)):
        sweeps, inputs = [], []
        for path in paths:
            level, current, _, pin_current = read_columns(path, columns=4)
            sweeps.append((level, current))
            inputs.append(np.max(np.abs(pin_current)))
        vil, threshold_low, threshold_high, vih = worst_levels(sweeps)
        print(f"{kind}_vil_v = {vil:.4f}")
        print(f"{kind}_threshold_low_v = {threshold_low:.4f}")
        print(f"{kind}_threshold_high_v = {threshold_high:.4f}")
        print(f"{kind}_vih_v = {vih:.4f}")
        print(f"{kind}_input_pa = {max(inputs) * 1e12:.4g}")


def print_iref(arguments):
    # columns in pairs, each after the source's current: current into the pin, supply current less it, pin voltage
    _, current, _, supply, _, pin = read_columns(arguments.files[0], columns=6)
    low, high, _, _, _ = linear_range(current, supply, arguments.current)
    print(f"iref_follow_low_ua = {low * 1e6:.3f}")
    print(f"iref_follow_high_ua = {high * 1e6:.3f}")
    print(f"iref_follow_low_v = {np.interp(low, current, pin):.4f}")
    print(f"iref_follow_high_v = {np.interp(high, current, pin):.4f}")


def print_load(arguments):
    capacitive = load_limit(read_load_rows(arguments.files[0], "c"))
    resistive = load_limit(read_load_rows(arguments.files[0], "r"))
    print(f"load_c_max_pf = {capacitive * 1e12:.4g}")
    print(f"load_r_min_kohm = {resistive / 1e3:.4g}")
