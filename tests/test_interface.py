from pathlib import Path

import numpy as np
import pytest

from eista import interface, post
from eista.records import RecordError

CASES = Path(__file__).parent / "cases"


def bent(x, low, high, slope=1.0, outside=0.3):
    """slope between low and high and a flatter slope outside, continuous."""
    y = slope * np.clip(x, low, high)
    return y + slope * outside * (np.minimum(x - low, 0) + np.maximum(x - high, 0))


def test_linear_range_finds_an_asymmetric_span():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.01)
    low, high, y_low, y_high, gain = interface.linear_range(x, 2.4 + bent(x, -0.3, 0.7), 0.0)
    # np.gradient averages the two slopes on each bend, so the last point inside lies one step in
    assert low == pytest.approx(-0.29, abs=1e-6)
    assert high == pytest.approx(0.69, abs=1e-6)
    assert y_low == pytest.approx(2.11, abs=1e-6)
    assert y_high == pytest.approx(3.09, abs=1e-6)
    assert gain == pytest.approx(1.0, abs=1e-9)


def test_linear_range_keeps_its_gain_and_sign():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.01)
    low, high, y_low, y_high, gain = interface.linear_range(x, -2 * bent(x, -0.5, 0.2), 0.0)
    assert gain == pytest.approx(-2.0, abs=1e-9)
    assert (low, high) == pytest.approx((-0.49, 0.19), abs=1e-6)
    assert y_low > y_high


def test_linear_range_tolerance_is_relative():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.01)
    # outside the span the slope is 0.85 of the center's, which 10% rejects and 20% accepts;
    # on each bend the averaged slope is 0.925, inside 10%
    y = bent(x, -0.4, 0.4, outside=0.85)
    assert interface.linear_range(x, y, 0.0)[:2] == pytest.approx((-0.4, 0.4), abs=1e-6)
    assert interface.linear_range(x, y, 0.0, tolerance=0.2)[:2] == pytest.approx((-1.0, 1.0), abs=1e-6)


def test_linear_range_around_another_center():
    current = np.arange(0.2e-6, 100e-6, 0.2e-6)
    supply = 20e-6 + 10.5 * np.minimum(current, 60e-6) + 2 * np.maximum(current - 60e-6, 0)
    low, high, _, _, gain = interface.linear_range(current, supply, 10e-6)
    assert low == pytest.approx(0.2e-6, abs=1e-12)
    assert high == pytest.approx(59.8e-6, abs=1e-12)
    assert gain == pytest.approx(10.5, rel=1e-9)


def test_linear_range_refuses_garbled_sweeps():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.01)
    y = bent(x, -0.5, 0.5)
    with pytest.raises(RecordError, match="not strictly rising"):
        interface.linear_range(x[::-1], y, 0.0)
    with pytest.raises(RecordError, match="not finite"):
        interface.linear_range(x, np.where(x > 0.3, np.nan, y), 0.0)
    with pytest.raises(RecordError, match="does not hold"):
        interface.linear_range(x, y, 1.5)
    with pytest.raises(RecordError, match="flat"):
        interface.linear_range(x, np.full_like(x, 1.2), 0.0)
    with pytest.raises(RecordError, match="too short"):
        interface.linear_range(x[:5], y[:5], -0.98)


def logistic(x, middle, width, start, step):
    return start + step / (1 + np.exp(-(x - middle) / width))


def test_switching_levels_of_a_rising_current():
    x = np.arange(0, 3.3 + 1e-9, 0.001)
    vil, threshold, vih = interface.switching_levels(x, logistic(x, 1.2, 0.05, 80e-6, 55e-6))
    assert threshold == pytest.approx(1.2, abs=1e-3)
    assert vil == pytest.approx(1.2 - 0.05 * np.log(9), abs=1e-3)
    assert vih == pytest.approx(1.2 + 0.05 * np.log(9), abs=1e-3)


def test_switching_levels_of_a_falling_current():
    x = np.arange(0, 3.3 + 1e-9, 0.001)
    vil, threshold, vih = interface.switching_levels(x, logistic(x, 1.6, 0.02, 10e-6, -10e-6))
    assert vil < threshold < vih
    assert (vil, threshold, vih) == pytest.approx((1.6 - 0.02 * np.log(9), 1.6, 1.6 + 0.02 * np.log(9)), abs=1e-3)


def test_switching_levels_take_the_last_rise_through_ninety_percent():
    x = np.arange(0, 3.3 + 1e-9, 0.001)
    current = logistic(x, 1.0, 0.02, 0, 1e-6) - 0.3e-6 * np.exp(-((x - 1.6) / 0.05) ** 2)
    vil, threshold, vih = interface.switching_levels(x, current)
    assert threshold == pytest.approx(1.0, abs=1e-3)
    assert vih > 1.6


def test_switching_levels_refuse_a_missing_step():
    x = np.arange(0, 3.3 + 1e-9, 0.01)
    with pytest.raises(RecordError, match="no step"):
        interface.switching_levels(x, np.full_like(x, 5e-6))
    with pytest.raises(RecordError, match="not strictly rising"):
        interface.switching_levels(x[::-1], logistic(x, 1.2, 0.05, 0, 1e-6))


def test_worst_levels_in_either_order():
    x = np.arange(0, 3.3 + 1e-9, 0.001)
    early = (x, logistic(x, 0.7, 0.05, 0, 1e-6))
    late = (x, logistic(x, 0.9, 0.03, 0, 4e-6))
    expected = (0.7 - 0.05 * np.log(9), 0.7, 0.9, 0.9 + 0.03 * np.log(9))
    assert interface.worst_levels([early, late]) == pytest.approx(expected, abs=1e-3)
    assert interface.worst_levels([late, early]) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(RecordError):
        interface.worst_levels([])


def test_load_limits_from_a_deck_log():
    path = CASES / "load_log_good.txt"
    assert interface.load_limit(interface.read_load_rows(path, "c")) == pytest.approx(20e-12)
    assert interface.load_limit(interface.read_load_rows(path, "r")) == pytest.approx(50e3)


def test_load_limit_in_any_row_order():
    rows = interface.read_load_rows(CASES / "load_log_good.txt", "c")
    assert interface.load_limit(rows[::-1]) == pytest.approx(20e-12)
    assert interface.load_limit(rows[2:] + rows[:2]) == pytest.approx(20e-12)


def test_load_limit_stops_at_the_first_miss():
    # (load, milder, gain_db, f3db_hz, overshoot_pct)
    reference = (2e-12, 2e-12, -0.2, 1.0e6, 4.3)
    rows = [reference, (5e-12, 5e-12, -0.2, 0.95e6, 10.0), (10e-12, 10e-12, -0.2, 0.95e6, 6.0), (20e-12, 20e-12, -0.2, 0.5e6, 6.0)]
    assert interface.load_limit(rows) == pytest.approx(2e-12)
    with pytest.raises(RecordError, match="lightest"):
        interface.load_limit([(2e-12, 2e-12, -0.2, 1.0e6, 12.0), (5e-12, 5e-12, -0.2, 1.0e6, 4.0)])
    assert interface.load_limit(rows[:1] + rows[2:]) == pytest.approx(10e-12)
    assert interface.load_limit([reference, (5e-12, 5e-12, -0.2, 1.11e6, 4.0), (10e-12, 10e-12, -0.2, 1.0e6, 4.0), rows[3]]) == pytest.approx(2e-12)
    assert interface.load_limit([reference, (5e-12, 5e-12, -0.75, 1.0e6, 4.0), (10e-12, 10e-12, -0.2, 1.0e6, 4.0), rows[3]]) == pytest.approx(2e-12)
    assert interface.load_limit([reference, (5e-12, 5e-12, 0.25, 1.0e6, 4.0), rows[3]]) == pytest.approx(5e-12)


def test_load_limit_needs_a_miss_and_valid_rows():
    reference = (2e-12, 2e-12, -0.2, 1.0e6, 4.3)
    with pytest.raises(RecordError, match="no limit"):
        interface.load_limit([reference, (5e-12, 5e-12, -0.2, 0.99e6, 4.5)])
    with pytest.raises(RecordError, match="no valid figure"):
        interface.load_limit([reference, (5e-12, 5e-12, -0.2, float("nan"), 4.5)])
    with pytest.raises(RecordError, match="at least 2"):
        interface.load_limit([reference])


def test_load_rows_refuse_garbled_logs():
    with pytest.raises(RecordError, match="garbled"):
        interface.read_load_rows(CASES / "load_log_garbled.txt", "c")
    with pytest.raises(RecordError):
        interface.read_load_rows(CASES / "no_such_log.txt", "c")
    assert post.main(["load", str(CASES / "load_log_garbled.txt")]) == 1
    assert post.main(["load", str(CASES / "record_empty.txt")]) == 1


def test_pins_command_prints_every_kind(tmp_path, capsys):
    x = np.arange(0, 3.3 + 1e-9, 0.01)
    for name, middle, step in (("b0", 0.7, 2e-6), ("b7", 0.8, 60e-6), ("refsel", 1.65, -10e-6), ("pd", 1.6, -10e-6)):
        columns = np.column_stack([x, logistic(x, middle, 0.03, 100e-6, step), x, np.full_like(x, 2e-12 if name == "b7" else 1e-12)])
        np.savetxt(tmp_path / f"{name}.txt", columns)
    assert post.main(["pins", "--code", str(tmp_path / "b0.txt"), str(tmp_path / "b7.txt"),
                           "--refsel", str(tmp_path / "refsel.txt"), "--pd", str(tmp_path / "pd.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["code_threshold_low_v"]) == pytest.approx(0.7, abs=0.01)
    assert float(figures["code_threshold_high_v"]) == pytest.approx(0.8, abs=0.01)
    assert float(figures["code_input_pa"]) == pytest.approx(2.0)
    assert float(figures["refsel_threshold_low_v"]) == pytest.approx(1.65, abs=0.01)
    assert float(figures["pd_vih_v"]) == pytest.approx(1.6 + 0.03 * np.log(9), abs=0.01)
    assert post.main(["pins", "--code", str(tmp_path / "b0.txt"), "--refsel", str(tmp_path / "missing.txt"),
                           "--pd", str(tmp_path / "pd.txt")]) == 1
