import math
from pathlib import Path

import numpy as np
import pytest

from biquad import biquad_step
from eista import calibrate, ngspice, one_trim_bench, trim, trim_bench
from eista.records import RecordError
from eista.stepfit import unit_step


def record(f0=1e6, q=0.707, amplitude=0.05, end=11e-6, points=2200, delay=1e-6):
    t = np.linspace(0, end, points)
    return t, 2.4 + amplitude * unit_step(t - delay, f0, q)


@pytest.mark.parametrize("f0, code", [(1e6, 64), (0.8e6, 100), (1.25e6, 41), (0.5e6, 255), (2.0e6, 16)])
def test_code_follows_the_square_root_law(f0, code):
    assert trim.choose_code(f0, 64, alpha=0.5) == code


def test_code_moves_the_right_way():
    slow = trim.choose_code(0.9e6)
    fast = trim.choose_code(1.1e6)
    assert trim.choose_code(1e6) == trim.NOMINAL_CODE
    assert slow > trim.NOMINAL_CODE > fast


def test_code_is_nearest_in_f0():
    # at 64 x (1/0.93)^2 = 74.0 the two neighbours straddle the target
    f0 = 0.93e6
    chosen = trim.choose_code(f0, alpha=0.5)
    for other in (chosen - 1, chosen + 1):
        assert abs(math.log(f0 * math.sqrt(chosen / 64) / 1e6)) <= abs(math.log(f0 * math.sqrt(other / 64) / 1e6))


@pytest.mark.parametrize("f0", np.geomspace(0.35e6, 2.6e6, 97))
@pytest.mark.parametrize("code", [trim.LOWEST_CODE, 64, trim.HIGHEST_CODE])
def test_code_never_leaves_the_used_range(f0, code):
    law = lambda candidate: f0 * (candidate / code) ** trim.ALPHA
    try:
        chosen = trim.choose_code(f0, code)
    except trim.TrimError:
        assert law(trim.HIGHEST_CODE) < 0.97e6 or law(trim.LOWEST_CODE) > 1.03e6
        return
    assert trim.LOWEST_CODE <= chosen <= trim.HIGHEST_CODE
    assert 0.97e6 <= law(chosen) <= 1.03e6
    if not law(trim.LOWEST_CODE) <= 1e6 <= law(trim.HIGHEST_CODE):
        assert chosen == (trim.HIGHEST_CODE if law(trim.HIGHEST_CODE) < 1e6 else trim.LOWEST_CODE)
        return
    # half the step to the neighbour on the target's side
    neighbour = chosen + 1 if law(chosen) < 1e6 else chosen - 1
    assert abs(math.log(law(chosen) / 1e6)) <= abs(math.log(law(neighbour) / law(chosen))) / 2 * (1 + 1e-9)


@pytest.mark.parametrize("code", [64, trim.LOWEST_CODE, 100, trim.HIGHEST_CODE])
@pytest.mark.parametrize("edge, limit", [(trim.HIGHEST_CODE, 0.97e6), (trim.LOWEST_CODE, 1.03e6)])
def test_code_at_the_ends_of_the_law(code, edge, limit):
    # either side of the f0 that the end code brings to exactly 1 MHz gives the end code
    exact = 1e6 * (code / edge) ** trim.ALPHA
    assert trim.choose_code(exact * (1 + 1e-6), code) == edge
    assert trim.choose_code(exact * (1 - 1e-6), code) == edge

    # inside is above the bound for the slowest filter and below it for the fastest
    bound = limit * (code / edge) ** trim.ALPHA
    inside, outside = (1 + 1e-6, 1 - 1e-6) if edge == trim.HIGHEST_CODE else (1 - 1e-6, 1 + 1e-6)
    assert trim.choose_code(bound * inside, code) == edge
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(bound * outside, code)


# with alpha 0.5436, from code 64 the ends of the law lie at 471.7 kHz and 2.285 MHz, and the
# window's at 457.5 kHz and 2.353 MHz
@pytest.mark.parametrize("f0, code", [(0.4718e6, 255), (0.4716e6, 255), (0.4576e6, 255),
                                      (2.2845e6, 14), (2.2848e6, 14), (2.3530e6, 14)])
def test_code_at_the_ends_from_the_nominal_code(f0, code):
    assert trim.choose_code(f0, alpha=0.5436) == code


@pytest.mark.parametrize("f0", [0.4574e6, 2.3533e6])
def test_code_refused_just_past_the_window_from_the_nominal_code(f0):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(f0, alpha=0.5436)


@pytest.mark.parametrize("f0", [0.3e6, 3e6, 30e6, float("nan"), float("inf"), 0.0, -1e6])
def test_code_refused_outside_reach(f0):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(f0)


def test_trim_of_a_clean_step():
    code, fit = trim.trim(*record(f0=0.8e6), code=64, alpha=0.5, fit_to_phase=1.0)
    assert fit.f0_hz == pytest.approx(0.8e6, rel=1e-3)
    assert code == 100


def test_trim_corrects_the_fit_to_the_phase_crossing():
    # a fit reading 1 % high over a filter that is exactly on target leaves the code alone
    code, fit = trim.trim(*record(f0=1.01e6), code=64, alpha=0.5, fit_to_phase=1.01)
    assert code == 64
    assert trim.trim(*record(f0=1.01e6), code=64, alpha=0.5, fit_to_phase=1.0)[0] == 63


@pytest.mark.parametrize("buffer_pole_hz", [None, 30e6])
@pytest.mark.parametrize("f0, code", [(0.8e6, 100), (1.25e6, 41), (1e6, 64), (0.6e6, 178), (2.0e6, 16)])
def test_trim_of_a_scipy_biquad(f0, code, buffer_pole_hz):
    chosen, fit = trim.trim(*biquad_step(f0, buffer_pole_hz=buffer_pole_hz, offset=2.4), code=64, alpha=0.5,
                            fit_to_phase=1.0)
    # the buffer pole reads 0.2% low at 2 MHz
    assert fit.f0_hz == pytest.approx(f0, rel=2.5e-3)
    assert chosen == code


@pytest.mark.parametrize("buffer_pole_hz", [None, 30e6])
def test_trim_of_a_scipy_biquad_divides_by_the_fit_to_phase(buffer_pole_hz):
    # 1.03 MHz read through a fit_to_phase of 1.03 is on target
    record = biquad_step(1.03e6, buffer_pole_hz=buffer_pole_hz, offset=2.4)
    assert trim.trim(*record, code=64, alpha=0.5, fit_to_phase=1.03)[0] == 64
    assert trim.trim(*record, code=64, alpha=0.5, fit_to_phase=1.0)[0] == 60


def test_calibrated_constants_are_in_range():
    assert 0.4 <= trim.ALPHA <= 0.6
    assert 0.95 <= trim.FIT_TO_PHASE <= 1.05


def test_input_step_in_place_of_out_is_refused():
    # a 10 ns edge fitted as a filter gives tens of MHz
    t = np.linspace(0, 11e-6, 2200)
    y = 1.65 + 0.05 * np.clip((t - 1e-6) / 10e-9, 0, 1)
    with pytest.raises(RecordError):
        trim.trim(t, y)


@pytest.mark.parametrize("name, change", [
    ("swapped", lambda t, y: (y, t)),
    ("clipped", lambda t, y: (t, np.minimum(y, 2.4 + 0.035))),
    ("noisy", lambda t, y: (t, y + np.random.default_rng(1).normal(0, 0.005, len(y)))),
    ("flat", lambda t, y: (t, np.full_like(y, 2.4))),
    ("inverted", lambda t, y: (t, 4.8 - y)),
    ("non-finite", lambda t, y: (t, np.where(t > 3e-6, np.nan, y))),
    ("unsorted", lambda t, y: (np.roll(t, 100), np.roll(y, 100))),
    ("too short", lambda t, y: (t[t < 1.6e-6], y[t < 1.6e-6])),
    ("few samples", lambda t, y: (t[::50], y[::50])),
    ("q too high", lambda t, y: record(q=1.8)),
    ("q too low", lambda t, y: record(q=0.3)),
])
def test_bad_records_give_an_error_never_a_code(name, change):
    with pytest.raises(RecordError):
        trim.trim(*change(*record()))


def test_trim_bench_refuses_a_netlist_without_the_core(bench_without_core, tmp_path):
    done = bench_without_core("eista.trim_bench")
    assert done.returncode == 1
    assert "does not define eista_core" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_trim_bench_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="does not define eista_core"):
        trim_bench.core_netlist(tmp_path / "cells.spice")


def test_one_trim_bench_refuses_a_netlist_without_the_core(bench_without_core, tmp_path):
    done = bench_without_core("eista.one_trim_bench")
    assert done.returncode == 1
    assert "does not define eista_core" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("text, temperature", [("27", 27.0), ("-40", -40.0), ("85.0", 85.0)])
def test_one_trim_bench_reads_the_corner_temperature(monkeypatch, text, temperature):
    monkeypatch.setenv("SIGNOFF_TEMP", text)
    assert one_trim_bench.corner_temperature() == temperature


@pytest.mark.parametrize("text", [None, "", "hot", "27C"])
def test_one_trim_bench_refuses_a_missing_corner_temperature(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_TEMP"):
        one_trim_bench.corner_temperature()


def test_deck_puts_its_setting_after_the_header(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt eista_core vdd vss in b ib1 ib2\n.ends\n")
    text = trim_bench.deck(tmp_path / "header.spice", cells, "op", ".temp 27\n.param refsel=1")
    header = text.index("header.spice")
    assert header < text.index(".temp 27") < text.index(".param refsel=1") < text.index(".control")
    assert text.index("fixture.inc") < header


@pytest.mark.parametrize("figures, code", [({"search_code": 14.0}, 14), ({"search_code": 255.0, "f0": 1e6}, 255)])
def test_searched_code(figures, code):
    assert trim_bench.searched_code(figures) == code


@pytest.mark.parametrize("figures", [{}, {"search_f0": 1e6}, {"search_code": 66.5}, {"search_code": 13.0},
                                     {"search_code": 256.0}, {"search_code": float("nan")}])
def test_searched_code_must_be_a_used_code(figures):
    with pytest.raises(ngspice.SimulationError, match="search"):
        trim_bench.searched_code(figures)


# ALPHA against the model's own record

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("alpha", [0.5, 0.55])
def test_law_exponent_of_a_known_law(alpha, order):
    codes = np.array(calibrate.CODES)[::order]
    assert calibrate.law_exponent(codes, 0.97e6 * (codes / 64) ** alpha) == pytest.approx(alpha, rel=1e-9)


@pytest.mark.parametrize("codes, f0", [([32], [0.7e6]), ([32, 32], [0.7e6, 0.8e6]), ([32, 64], [0.7e6, float("nan")]),
                                       ([32, 64], [0.7e6, -1.0])])
def test_law_exponent_refuses(codes, f0):
    with pytest.raises(ValueError):
        calibrate.law_exponent(codes, f0)


def test_alpha_is_the_law_of_the_models_record():
    # make calibrate and make model-codes both read the model at typ with the iref pin, so ALPHA must be the
    # law of the record's model column over the calibration codes
    record = Path(__file__).parents[1] / "doc" / "model_codes.txt"
    f0 = {}
    for line in record.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[:2] == ["typ", "0"] and int(words[2]) in calibrate.CODES:
            f0[int(words[2])] = float(words[3])
    assert sorted(f0) == list(calibrate.CODES)
    assert calibrate.law_exponent(list(f0), list(f0.values())) == pytest.approx(trim.ALPHA, abs=5e-4)
