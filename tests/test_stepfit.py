import numpy as np
import pytest

from biquad import biquad_step
from eista.records import RecordError
from eista.stepfit import fit_step, unit_step


def record(f0=1e6, q=0.707, amplitude=0.05, offset=1.2, delay=1e-6, end=11e-6, points=2000):
    t = np.linspace(0, end, points)
    return t, offset + amplitude * unit_step(t - delay, f0, q)


def test_unit_step_settles_to_one_with_known_overshoot():
    t = np.linspace(0, 20e-6, 20001)
    y = unit_step(t, 1e6, 1 / np.sqrt(2))
    assert y[0] == 0
    assert y[-1] == pytest.approx(1, abs=1e-6)
    # Butterworth overshoot is exp(-pi) = 4.32 %
    assert y.max() - 1 == pytest.approx(np.exp(-np.pi), rel=1e-3)


@pytest.mark.parametrize("f0, q", [(1e6, 0.707), (0.5e6, 0.6), (2.2e6, 0.9), (0.8e6, 0.45), (1e6, 0.5), (1.3e6, 1.2)])
def test_unit_step_against_scipy(f0, q):
    t, y = biquad_step(f0, q, amplitude=1, offset=0)
    assert np.max(np.abs(unit_step(t - 1e-6, f0, q) - y)) < 1e-9
    # a tenth of a percent off in time scale is already visible
    assert np.max(np.abs(unit_step(t - 1e-6, 1.001 * f0, q) - y)) > 2e-4


def test_unit_step_is_continuous_across_critical_damping():
    t = np.linspace(0, 5e-6, 500)
    a, b, c = (unit_step(t, 1e6, q) for q in (0.5 - 1e-4, 0.5, 0.5 + 1e-4))
    assert np.max(np.abs(a - b)) < 1e-3 and np.max(np.abs(c - b)) < 1e-3


@pytest.mark.parametrize("f0, q", [(1e6, 0.707), (0.5e6, 0.6), (2.2e6, 0.9), (0.8e6, 0.45)])
def test_fit_returns_known_f0_and_q(f0, q):
    t, y = record(f0=f0, q=q)
    fit = fit_step(t, y)
    assert fit.f0_hz == pytest.approx(f0, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=1e-3)
    assert fit.amplitude == pytest.approx(0.05, rel=1e-3)
    assert fit.offset == pytest.approx(1.2, abs=1e-5)
    assert fit.delay_s == pytest.approx(1e-6, abs=2e-9)
    assert fit.residual < 1e-4


@pytest.mark.parametrize("f0, q", [(1e6, 0.707), (0.5e6, 0.6), (2.2e6, 0.9), (0.8e6, 0.45)])
def test_fit_of_a_scipy_biquad(f0, q):
    fit = fit_step(*biquad_step(f0, q))
    assert fit.f0_hz == pytest.approx(f0, rel=1e-4)
    assert fit.q == pytest.approx(q, rel=1e-4)
    assert fit.amplitude == pytest.approx(0.05, rel=1e-4)
    assert fit.offset == pytest.approx(1.2, abs=1e-6)
    assert fit.delay_s == pytest.approx(1e-6, abs=1e-10)
    assert fit.residual < 1e-5


@pytest.mark.parametrize("f0, q", [(1e6, 0.707), (0.5e6, 0.6), (2.2e6, 0.9), (0.8e6, 0.45)])
def test_fit_of_a_scipy_biquad_behind_a_buffer_pole(f0, q):
    # a 30 MHz pole reads as its delay 1/(2 pi 30 MHz), and moves f0 and Q by at most 0.15%
    fit = fit_step(*biquad_step(f0, q, buffer_pole_hz=30e6))
    assert fit.f0_hz == pytest.approx(f0, rel=1.5e-3)
    assert fit.q == pytest.approx(q, rel=1.5e-3)
    assert fit.delay_s - 1e-6 == pytest.approx(1 / (2 * np.pi * 30e6), rel=0.1)
    assert fit.residual < 2.5e-4


def test_fit_with_mild_noise_stays_close():
    t, y = record()
    y = y + np.random.default_rng(5).normal(0, 50e-6, len(y))
    fit = fit_step(t, y)
    assert fit.f0_hz == pytest.approx(1e6, rel=0.005)
    assert fit.q == pytest.approx(0.707, rel=0.01)


def test_fit_takes_non_uniform_time():
    t = np.sort(np.concatenate([np.linspace(0, 11e-6, 600), np.random.default_rng(2).uniform(0, 11e-6, 900)]))
    t = np.unique(t)
    y = 1.2 + 0.05 * unit_step(t - 1e-6, 1.3e6, 0.7)
    assert fit_step(t, y).f0_hz == pytest.approx(1.3e6, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda t, y: (t, np.full_like(y, 1.2)), "flat"),
    (lambda t, y: (t, 2.4 - y), "wrong sign"),
    (lambda t, y: (t[:40], y[:40]), "too short"),
    (lambda t, y: (t[::-1], y[::-1]), "not strictly increasing"),
    (lambda t, y: (y, t), "not strictly increasing"),
    (lambda t, y: (t, np.where(t > 5e-6, np.nan, y)), "not finite"),
    (lambda t, y: (t, np.where(t > 5e-6, np.inf, y)), "not finite"),
])
def test_fit_refuses_garbled_records(change, message):
    with pytest.raises(RecordError, match=message):
        fit_step(*change(*record()))
