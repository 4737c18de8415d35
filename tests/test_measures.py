from pathlib import Path

import numpy as np
import pytest

from eista import overshoot, post, rxlaw, thd
from eista.records import RecordError, read_columns
from eista.stepfit import unit_step

CASES = Path(__file__).parent / "cases"


def tone(hd2_db=-50.0, hd3_db=-60.0, frequency=100e3, periods=8, points=20000):
    t = np.linspace(0, periods / frequency, points)
    phase = 2 * np.pi * frequency * t
    y = 2.4 + 0.1 * np.sin(phase) + 0.1 * 10 ** (hd2_db / 20) * np.cos(2 * phase) + 0.1 * 10 ** (hd3_db / 20) * np.sin(3 * phase + 0.3)
    return t, y


def test_thd_of_known_harmonics():
    expected = 10 * np.log10(10 ** -5 + 10 ** -6)
    assert thd.thd_dbc(*tone(), 100e3) == pytest.approx(expected, abs=0.05)


def test_thd_tells_the_larger_harmonic_either_way():
    a = thd.thd_dbc(*tone(-45, -65), 100e3)
    b = thd.thd_dbc(*tone(-65, -45), 100e3)
    assert a == pytest.approx(b, abs=0.05)
    assert a == pytest.approx(10 * np.log10(10 ** -4.5 + 10 ** -6.5), abs=0.05)


def test_thd_scales_with_amplitude_not_power():
    assert thd.thd_dbc(*tone(-40, -200), 100e3) - thd.thd_dbc(*tone(-46.02, -200), 100e3) == pytest.approx(6.02, abs=0.05)


def test_thd_needs_the_whole_window():
    t, y = tone(periods=4)
    with pytest.raises(RecordError, match="too short"):
        thd.thd_dbc(t, y, 100e3, periods=5)


def test_thd_refuses_garbled_input():
    t, y = tone()
    with pytest.raises(RecordError):
        thd.thd_dbc(t[::-1], y, 100e3)
    with pytest.raises(RecordError):
        thd.thd_dbc(t, np.where(t > 1e-5, np.nan, y), 100e3)
    with pytest.raises(RecordError, match="no fundamental"):
        thd.thd_dbc(t, np.zeros_like(y), 100e3)


def test_rx_exponent_of_known_laws():
    bias = np.geomspace(2.19e-6, 39.8e-6, 8)
    assert rxlaw.exponent(bias, 71e3 * (bias / 1e-6) ** -0.5) == pytest.approx(-0.5, abs=1e-9)
    assert rxlaw.exponent(bias, 5e3 * (bias / 1e-6) ** -1.0) == pytest.approx(-1.0, abs=1e-9)
    # order of the points does not matter
    order = np.array([3, 0, 7, 5, 1, 6, 2, 4])
    assert rxlaw.exponent(bias[order], (71e3 * (bias / 1e-6) ** -0.45)[order]) == pytest.approx(-0.45, abs=1e-9)


@pytest.mark.parametrize("bias, resistance", [
    ([1e-6, 2e-6], [1e4, 7e3]),
    ([1e-6, 2e-6, 4e-6], [1e4, -7e3, 5e3]),
    ([1e-6, 2e-6, np.nan], [1e4, 7e3, 5e3]),
    ([1e-6, 1.1e-6, 1.2e-6], [1e4, 9e3, 8e3]),
    ([1e-6, 2e-6, 4e-6], [1e4, 7e3]),
])
def test_rx_exponent_refuses(bias, resistance):
    with pytest.raises(RecordError):
        rxlaw.exponent(bias, resistance)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_butterworth_step_either_way(sign):
    t = np.linspace(0, 11e-6, 5000)
    y = 2.4 + sign * 0.05 * unit_step(t - 1e-6, 1e6, 1 / np.sqrt(2))
    assert overshoot.overshoot_pct(t, y, 1e-6) == pytest.approx(100 * np.exp(-np.pi), rel=0.01)


def test_overshoot_of_a_damped_step_is_near_zero():
    t = np.linspace(0, 11e-6, 5000)
    y = 2.4 + 0.05 * unit_step(t - 1e-6, 1e6, 0.5)
    assert 0 <= overshoot.overshoot_pct(t, y, 1e-6) < 0.1


def test_overshoot_refuses_flat_and_late_steps():
    t = np.linspace(0, 11e-6, 5000)
    with pytest.raises(RecordError, match="flat"):
        overshoot.overshoot_pct(t, np.full_like(t, 2.4), 1e-6)
    with pytest.raises(RecordError):
        overshoot.overshoot_pct(t, t, 20e-6)


def test_read_columns(tmp_path):
    t, y = read_columns(CASES / "record_good.txt")
    assert list(y) == [1.0, 1.5, 2.0]
    with pytest.raises(RecordError, match="no such record"):
        read_columns(tmp_path / "missing.txt")
    with pytest.raises(RecordError, match="empty"):
        read_columns(CASES / "record_empty.txt")
    with pytest.raises(RecordError, match="not a row of numbers"):
        read_columns(CASES / "record_garbled.txt")
    with pytest.raises(RecordError, match="columns"):
        read_columns(CASES / "record_narrow.txt")


def test_post_prints_figures_and_fails_on_bad_files(tmp_path, capsys):
    t, y = tone()
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([t, y]))
    assert post.main(["thd", str(path)]) == 0
    assert capsys.readouterr().out.startswith("thd_dbc = -49.5")
    assert post.main(["thd", str(tmp_path / "none.txt")]) == 1
    table = tmp_path / "rx.txt"
    bias = np.geomspace(2.19e-6, 39.8e-6, 8)
    np.savetxt(table, np.column_stack([np.arange(8), bias, 7e4 * (bias / 1e-6) ** -0.5, bias, 7e4 * (bias / 1e-6) ** -0.55]))
    assert post.main(["rx", str(table)]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["rx_exponent = -0.50000", "rx_exponent = -0.55000"]
