from pathlib import Path

import numpy as np
import pytest

from eista import receiver, sampled_trim
from eista.records import RecordError

CASES = Path(__file__).parent / "cases"


# quantizer

def test_quantizer_codes_a_known_ramp():
    # 3 bits over 0 to 1 V: codes 1/8 V wide, clipped at both ends
    value = [-0.01, 0.0, 0.124, 0.125, 0.5, 0.874, 0.875, 0.999, 1.0, 1.3]
    codes, clipped = receiver.quantize(value, 3, 0.0, 1.0)
    assert codes.tolist() == [0, 0, 0, 1, 4, 6, 7, 7, 7, 7]
    assert clipped == 3


@pytest.mark.parametrize("bits", [8, 10, 12, 14])
def test_quantizer_error_is_half_an_lsb(bits):
    low, high = 1.85, 2.85
    ramp = np.linspace(low, high, 2 ** bits * 8, endpoint=False)
    codes, clipped = receiver.quantize(ramp, bits, low, high)
    lsb = (high - low) / 2 ** bits
    error = receiver.code_volts(codes, bits, low, high) - ramp
    assert clipped == 0
    assert np.all(np.bincount(codes) == 8)
    assert np.max(np.abs(error)) <= lsb / 2 * (1 + 1e-9)
    assert np.sqrt(np.mean(error ** 2)) == pytest.approx(lsb / np.sqrt(12), rel=0.02)


@pytest.mark.parametrize("bits, low, high", [(0, 0.0, 1.0), (2.5, 0.0, 1.0), (8, 1.0, 1.0), (8, 1.0, 0.5)])
def test_quantizer_refuses_an_adc_that_cannot_be(bits, low, high):
    with pytest.raises(RecordError):
        receiver.quantize([0.5], bits, low, high)


def test_quantizer_refuses_samples_that_are_not_finite():
    with pytest.raises(RecordError):
        receiver.quantize([0.5, np.nan], 8, 0.0, 1.0)


# sampler

def test_sampler_on_a_known_sine():
    time = np.arange(0, 5e-6, 1e-10)
    value = np.sin(2 * np.pi * 1e6 * time)
    instants, sampled = receiver.sample(time, value, 10e6, 0.1e-6, 2e-6)
    assert len(instants) == 21
    assert instants[0] == pytest.approx(0.1e-6) and instants[-1] == pytest.approx(2.1e-6)
    assert np.allclose(sampled, np.sin(2 * np.pi * 1e6 * instants), atol=1e-6)


def test_sampler_on_a_known_step():
    time = np.array([0, 1e-6, 1.01e-6, 5e-6])
    value = np.array([2.0, 2.0, 2.05, 2.05])
    instants, sampled = receiver.sample(time, value, 4e6, 0.0, 4e-6)
    assert instants.tolist() == pytest.approx([0, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 1.25e-6, 1.5e-6, 1.75e-6, 2e-6,
                                               2.25e-6, 2.5e-6, 2.75e-6, 3e-6, 3.25e-6, 3.5e-6, 3.75e-6, 4e-6])
    assert sampled[:5].tolist() == pytest.approx([2.0] * 5)
    assert sampled[5:].tolist() == pytest.approx([2.05] * 12)


@pytest.mark.parametrize("rate, start, length", [(10e6, 0, 6e-6), (10e6, -1e-7, 1e-6), (0, 0, 1e-6), (10e6, 0, 0)])
def test_sampler_refuses_samples_off_the_record(rate, start, length):
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(RecordError):
        receiver.sample(time, np.zeros_like(time), rate, start, length)


def test_sampler_refuses_a_record_with_time_running_back():
    time = np.array([0, 2e-6, 1e-6, 3e-6])
    with pytest.raises(RecordError):
        receiver.sample(time, np.zeros(4), 1e6, 0, 2e-6)


# noise waveform

FLAT = (np.array([1e3, 1e8]), np.array([20e-9, 20e-9]))
BAND = (10e3, 50e6)


def sloped():
    # 1/f flicker corner at 200 kHz over a 10 nV/sqrt(Hz) floor, as .noise gives it by decade
    frequency = np.geomspace(1e4, 1e8, 161)
    return frequency, 10e-9 * np.sqrt(1 + 200e3 / frequency)


def test_band_rms_of_a_flat_density():
    assert receiver.band_rms(*FLAT, (1e4, 1e6)) == pytest.approx(20e-9 * np.sqrt(0.99e6), rel=1e-4)


def test_band_rms_of_a_flicker_density():
    frequency, density = sloped()
    exact = 10e-9 * np.sqrt((1e6 - 1e4) + 200e3 * np.log(1e6 / 1e4))
    assert receiver.band_rms(frequency, density, (1e4, 1e6)) == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("density", [FLAT, sloped()], ids=["flat", "flicker"])
def test_noise_rms_equals_the_density_integral(density):
    waveform = receiver.noise_waveform(*density, 5e-9, 2 ** 15, 7, BAND)
    assert receiver.pwl_rms(waveform) == pytest.approx(receiver.band_rms(*density, BAND), rel=0.01)


@pytest.mark.parametrize("density", [FLAT, sloped()], ids=["flat", "flicker"])
def test_noise_spectrum_follows_the_density(density):
    step, count = 5e-9, 2 ** 15
    waveform = receiver.noise_waveform(*density, step, count, 3, BAND)

    # the PWL itself, at 8 points per step, so its own roll-off is in the spectrum
    fine = np.interp(np.arange(count * 8) * step / 8, np.arange(count + 1) * step, np.append(waveform, waveform[0]))
    spectrum = np.fft.rfft(fine) / len(fine)
    bins = np.fft.rfftfreq(len(fine), step / 8)
    inside = (bins >= BAND[0]) & (bins <= BAND[1])
    measured = np.abs(spectrum[inside]) * np.sqrt(2 / bins[1])
    wanted = receiver.density_at(*density, bins[inside])
    assert np.allclose(measured, wanted, rtol=0.01)

    # nothing outside the band below half the point rate
    outside = (bins > 0) & (bins < 0.5 / step) & ~inside
    assert np.sum(np.abs(spectrum[outside]) ** 2) < 1e-6 * np.sum(np.abs(spectrum[inside]) ** 2)


def test_noise_repeats_for_a_seed_and_differs_between_seeds():
    first = receiver.noise_waveform(*FLAT, 5e-9, 4096, 1, BAND)
    assert np.array_equal(first, receiver.noise_waveform(*FLAT, 5e-9, 4096, 1, BAND))
    assert not np.allclose(first, receiver.noise_waveform(*FLAT, 5e-9, 4096, 2, BAND))


@pytest.mark.parametrize("frequency, density, band", [
    ([1e3, 1e8], [20e-9, -1e-9], BAND),
    ([1e8, 1e3], [20e-9, 20e-9], BAND),
    ([1e3, 1e8], [20e-9, np.nan], BAND),
    ([1e3, 1e7], [20e-9, 20e-9], BAND),
    ([1e3, 1e9], [20e-9, 20e-9], (10e3, 150e6)),
], ids=["negative", "falling", "nan", "short", "past_half_rate"])
def test_noise_refuses_a_garbled_density(frequency, density, band):
    with pytest.raises(RecordError):
        receiver.noise_waveform(np.array(frequency), np.array(density), 5e-9, 4096, 1, band)


def test_pwl_source_gives_back_its_points():
    values = [0.0, 1e-4, -2e-4, 3e-4, 0.0, 5e-5, 1e-5, -1e-5, 2e-5, 7e-5]
    line = receiver.pwl_source("vnoise_1_1", "adc_1_1", "out", values, 5e-9)
    assert line.startswith("vnoise_1_1 adc_1_1 out pwl(")
    numbers = [float(word) for word in line.replace("pwl(", " ").replace(")", " ").replace("+", " ").split()[3:]]
    assert numbers[0::2] == pytest.approx([index * 5e-9 for index in range(10)])
    assert numbers[1::2] == pytest.approx(values)


# the bench's records and summary

def test_traces_refuse_vectors_on_two_grids():
    with pytest.raises(RecordError):
        sampled_trim.traces(CASES / "wrdata_two_grids.txt", 2)


def test_traces_refuse_a_garbled_record():
    with pytest.raises(RecordError):
        sampled_trim.traces(CASES / "wrdata_garbled.txt", 2)


def test_settling_of_a_known_step():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 1e-6, 0.0, 0.05 * (1 - np.exp(-(time - 1e-6) / 0.2e-6)))
    # within 0.1% after ln(1000) time constants
    assert sampled_trim.settling(time, value, 0.05) == pytest.approx(0.2e-6 * np.log(1000), abs=2e-9)


def summary_lines(capsys, lines, tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("".join(lines))
    status = sampled_trim.summary([path])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_summary_takes_the_worst_corner_and_seed(capsys, tmp_path, order):
    lines = (CASES / "sampled_trim_record.txt").read_text().splitlines(keepends=True)
    if order == "reversed":
        lines = lines[::-1]
    status, output = summary_lines(capsys, lines, tmp_path)
    rows = {tuple(line.split()[:5]): line.split() for line in output if not line.startswith(("#", "holds"))}
    assert status == 0
    assert rows["50", "1", "20", "12", "5"][5:12] == ["4", "3", "4", "0", "-2.500", "slow_hot", "6"]
    assert rows["50", "1", "20", "12", "5"][12] == "51"
    assert rows["200", "1", "20", "12", "5"][5:11] == ["4", "4", "4", "0", "-1.000", "slow_hot"]
    assert rows["200", "1", "5", "8", "5"][5:11] == ["4", "0", "0", "4", "-", "-"]
    assert [line for line in output if line.startswith("holds")] == ["holds 200 1 20 12 5"]


def test_summary_fails_where_a_corner_failed(capsys, tmp_path):
    lines = (CASES / "sampled_trim_record.txt").read_text().splitlines(keepends=True)
    status, output = summary_lines(capsys, lines + ["fast_cold failed: ngspice exited 1\n"], tmp_path)
    assert status == 1
    assert output[-1] == "summary failed: no run at fast_cold"


def test_summary_fails_where_nothing_holds(capsys, tmp_path):
    lines = [line for line in (CASES / "sampled_trim_record.txt").read_text().splitlines(keepends=True)
             if not line.startswith("slow_hot 200 1 2 20")]
    lines.append("slow_hot 200 1 2 20 12 5 121 104 960000 -4.000 968334 0.7035 0.0520 47 2.9\n")
    status, output = summary_lines(capsys, lines, tmp_path)
    assert status == 1
    assert output[-1] == "summary failed: no point holds the window with margin at every corner"


@pytest.mark.parametrize("line", [
    "typ 50 1 1 20 12 5 121 67 996616 -0.338 980320 0.7020\n",
    "typ 50 1 1 20 12 5 121 sixty-seven 996616 -0.338 980320 0.7020 0.1345 39 2.3\n",
    "typ 50 1 1 20 12 5 121 refused:\n",
], ids=["short", "garbled", "no_reason"])
def test_summary_refuses_a_garbled_line(capsys, tmp_path, line):
    with pytest.raises(RecordError):
        summary_lines(capsys, [line], tmp_path)


def test_summary_refuses_a_missing_or_empty_record(tmp_path):
    with pytest.raises(RecordError):
        sampled_trim.summary([tmp_path / "absent.txt"])
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(RecordError):
        sampled_trim.summary([tmp_path / "empty.txt"])


def test_bench_fails_without_the_core(bench_without_core):
    done = bench_without_core("eista.sampled_trim")
    assert done.returncode != 0
    assert "eista_core" in done.stderr
