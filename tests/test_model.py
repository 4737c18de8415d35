import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from eista import model, model_bench, ngspice
from eista.records import RecordError

CASES = Path(__file__).parent / "cases"


def biquad(c1=10e-12, c2=5e-12, r1=22.5e3, r2=22.5e3, k=1.0, **more):
    return model.Filter(c1, c2, model.Conveyor(r1), model.Conveyor(r2), k, **more)


def test_butterworth_with_c1_twice_c2():
    filter = biquad()
    assert filter.pole_q() == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert filter.pole_hz() == pytest.approx(1 / (2 * math.pi * math.sqrt(10e-12 * 5e-12) * 22.5e3), rel=1e-9)
    # without delays the -90 degree crossing is the pole itself, and the gain there is Q
    assert filter.f0_hz() == pytest.approx(filter.pole_hz(), rel=1e-9)
    assert filter.f0_hz() == pytest.approx(1.0003e6, rel=1e-4)
    assert filter.q() == pytest.approx(1 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("field", ["c1", "c2"])
def test_factor_of_two_in_a_capacitance(field):
    doubled = biquad(**{field: 2 * {"c1": 10e-12, "c2": 5e-12}[field]})
    assert doubled.f0_hz() == pytest.approx(biquad().f0_hz() / math.sqrt(2), rel=1e-9)
    assert abs(doubled.q() - biquad().q()) > 0.05


def test_copy_gain_of_a_third():
    # the Z device alone carries a third of the X current
    assert biquad(k=1 / 3).pole_q() == pytest.approx(math.sqrt(2) / (3 - 1 / 3), rel=1e-9)
    assert biquad(k=1 / 3).q() == pytest.approx(math.sqrt(2) / (3 - 1 / 3), rel=1e-3)
    assert biquad(k=1 / 3).f0_hz() == pytest.approx(biquad().f0_hz(), rel=1e-9)


def test_inductance_and_delay_add_to_the_square_term():
    c1, c2, r1, r2, k = 10e-12, 5e-12, 22e3, 23e3, 0.99
    l1, l2, gain2, delay2, k_delay = 5e-3, 4e-3, 0.98, 1e-9, 2e-9
    filter = model.Filter(c1, c2, model.Conveyor(r1, l1), model.Conveyor(r2, l2, gain2, delay2), k, k_delay_s=k_delay)
    a2 = c1 * c2 * r1 * r2 + (c1 - gain2 * k * c2) * l1 + c2 * l2 + gain2 * k * (delay2 + k_delay) * c2 * r1
    a1 = c1 * r1 + c2 * r2 - gain2 * k * c2 * r1
    assert filter.pole_hz() == pytest.approx(1 / (2 * math.pi * math.sqrt(a2)), rel=1e-12)
    assert filter.pole_q() == pytest.approx(math.sqrt(a2) / a1, rel=1e-12)
    assert filter.pole_hz() < model.Filter(c1, c2, model.Conveyor(r1), model.Conveyor(r2, 0, gain2), k).pole_hz()


def test_full_denominator_against_its_coefficients():
    filter = biquad(r1=21e3, k=0.97)
    a1, a2 = filter.coefficients()
    frequency = np.array([1e3, 1e5, 1e6, 3e6])
    s = 2j * math.pi * frequency
    assert np.allclose(filter.denominator(frequency), 1 + a1 * s + a2 * s ** 2, rtol=1e-12)
    assert abs(filter.response(1.0)) == pytest.approx(1.0, rel=1e-9)
    assert filter.gain_db(filter.f0_hz()) == pytest.approx(20 * math.log10(filter.q()), abs=0.05)


def test_buffer_gain_and_pole_in_the_passband():
    filter = biquad(buffer=model.Buffer(0.99, 30e6))
    assert filter.gain_db(10e3) == pytest.approx(20 * math.log10(0.99), abs=1e-3)
    assert abs(filter.buffer.response(30e6)) == pytest.approx(0.99 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("bad", [dict(c1=0.0), dict(c2=-5e-12), dict(r1=float("nan")), dict(k=float("inf"))])
def test_parameters_of_no_filter(bad):
    with pytest.raises(model.ModelError):
        biquad(**bad)


def test_unstable_denominator():
    with pytest.raises(model.ModelError, match="stable"):
        biquad(k=4.0).f0_hz()


@pytest.mark.parametrize("f0_model, f0_sim, expected", [(1.01e6, 1e6, 1.0), (0.99e6, 1e6, 1.0), (1.03e6, 1e6, 3.0),
                                                        (1e6, 1.02e6, 1.9608)])
def test_error_is_a_magnitude(f0_model, f0_sim, expected):
    assert model.error_pct(f0_model, f0_sim) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("f0_model, f0_sim", [(float("nan"), 1e6), (1e6, 0.0), (1e6, float("inf"))])
def test_error_of_nothing(f0_model, f0_sim):
    with pytest.raises(model.ModelError):
        model.error_pct(f0_model, f0_sim)


def test_flat_noise_at_out():
    frequency = np.linspace(10e3, 1e6, 200)
    noise = model.output_noise_vrms(biquad(), frequency, {"buffer": np.full(200, 10e-9)})
    assert noise == pytest.approx(10e-9 * math.sqrt(990e3), rel=1e-9)


def test_noise_sources_add_in_power():
    frequency = np.geomspace(10e3, 1e6, 81)
    filter = biquad()
    one = model.output_noise_vrms(filter, frequency, {"x1": 100e-9})
    two = model.output_noise_vrms(filter, frequency, {"source": 50e-9})
    both = model.output_noise_vrms(filter, frequency, {"x1": 100e-9, "source": 50e-9})
    assert both == pytest.approx(math.hypot(one, two), rel=1e-9)
    # the filter passes 10 kHz to 1 MHz almost flat, so a white source reads about its density times the root band
    assert 0.8 < one / (100e-9 * math.sqrt(990e3)) < 1.1


def test_correlated_current_follows_its_voltage():
    frequency = np.geomspace(10e3, 1e6, 81)
    filter = biquad()
    transfers = filter.noise_transfers(frequency)
    beta = -1 / 22.5e3
    # a Z current that is exactly beta times the X voltage adds in amplitude, not in power
    coherent = model.output_noise_vrms(filter, frequency, {"x2": 100e-9, "z2": abs(beta) * 100e-9}, {("x2", "z2"): beta})
    power = np.abs(transfers["x2"] + beta * transfers["z2"]) ** 2 * 1e-14
    expected = math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))
    assert coherent == pytest.approx(expected, rel=1e-9)
    apart = model.output_noise_vrms(filter, frequency, {"x2": 100e-9, "z2": abs(beta) * 100e-9})
    assert abs(coherent - apart) / apart > 0.1


@pytest.mark.parametrize("densities", [{"x1": -1e-9}, {"x1": float("nan")}, {"nowhere": 1e-9}])
def test_noise_refuses_bad_densities(densities):
    with pytest.raises(model.ModelError):
        model.output_noise_vrms(biquad(), np.geomspace(10e3, 1e6, 21), densities)


def test_resistor_density():
    assert model.resistor_density(1e3, 27) == pytest.approx(4.07e-9, rel=1e-3)


# block records

def test_port_fit_of_a_known_impedance():
    frequency = np.linspace(100e3, 2e6, 20)
    impedance = 22.6e3 + 2j * np.pi * frequency * 5.4e-6
    resistance, inductance = model_bench.fit_port(frequency, impedance)
    assert resistance == pytest.approx(22.6e3, rel=1e-9)
    assert inductance == pytest.approx(5.4e-6, rel=1e-9)
    # the sign of the reactance must survive
    assert model_bench.fit_port(frequency, impedance.conjugate())[1] == pytest.approx(-5.4e-6, rel=1e-9)


@pytest.mark.parametrize("impedance", [np.full(20, -22e3 + 0j), np.full(20, complex("nan"))])
def test_port_fit_refuses(impedance):
    with pytest.raises(RecordError):
        model_bench.fit_port(np.linspace(100e3, 2e6, 20), impedance)


def test_delay_and_pole_fits():
    frequency = np.linspace(100e3, 2e6, 20)
    gain, delay = model_bench.fit_delay(frequency, 0.99 * (1 - 2j * np.pi * frequency * 1e-9))
    assert (gain, delay) == (pytest.approx(0.99, rel=1e-9), pytest.approx(1e-9, rel=1e-9))
    frequency = np.geomspace(10e3, 10e6, 31)
    gain, pole = model_bench.fit_pole(frequency, 0.995 / (1 + 1j * frequency / 30e6))
    assert gain == pytest.approx(0.995, rel=1e-4)
    assert pole == pytest.approx(30e6, rel=1e-6)


@pytest.mark.parametrize("text, value", [("28.87u", 28.87e-6), ("5.48118e-14", 5.48118e-14), ("2p", 2e-12),
                                         ("1meg", 1e6), ("40.8e-6", 40.8e-6), ("10fF", 10e-15)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_spice_number_garbled():
    with pytest.raises(RecordError):
        model_bench.spice_number("28.87um2x")


def core(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt eista_core vdd vss in b ib1 ib2\n" + body + ".ends eista_core\n")
    return path


def test_core_capacitors(tmp_path):
    path = core(tmp_path, "X1 a vss cap_cmim l=28.87u w=28.87u\nX2 a vss cap_cmim l=28.87u w=28.87u\n"
                          "X3 b vss cap_cmim l=28.87u w=28.87u\nX4 vss vss cap_cmim l=28.87u w=28.87u\n"
                          "Cw0 a b 50f\nCw1 a vss 1e-13\nCw2 b vdd 20f\nCw3 in vss 1p\n")
    capacitors = model_bench.read_core(path)
    assert capacitors.units == {"a": {(28.87e-6, 28.87e-6): 2}, "b": {(28.87e-6, 28.87e-6): 1}}
    # a coupling between a and b counts on both nodes
    assert capacitors.wiring_f["a"] == pytest.approx(150e-15, rel=1e-9, abs=0)
    assert capacitors.wiring_f["b"] == pytest.approx(70e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("body, message", [("X3 b vss cap_cmim l=28.87u w=28.87u\n", "no MIM unit on node a"),
                                           ("X1 a b cap_cmim l=28.87u w=28.87u\nX3 b vss cap_cmim l=28.87u w=28.87u\n",
                                            "between a and b"),
                                           ("X1 a vss cap_cmim l=28.87u w=28.87u\nX3 b vss cap_cmim l=28.87u w=28.87u\n"
                                            "Cw0 a b\n", "without a value")])
def test_core_capacitors_refused(tmp_path, body, message):
    with pytest.raises(RecordError, match=message):
        model_bench.read_core(core(tmp_path, body))


def test_core_missing(tmp_path):
    with pytest.raises(RecordError, match="does not define eista_core"):
        model_bench.read_core(CASES / "cells_without_core.spice")
    with pytest.raises(RecordError, match="does not define eista_core"):
        model_bench.read_core(tmp_path / "nothing.spice")


SIZES = [(28.87e-6, 28.87e-6)]


def test_block_records_read(tmp_path):
    shutil.copytree(CASES / "model_blocks", tmp_path, dirs_exist_ok=True)
    blocks = model_bench.read_blocks(tmp_path, [64], SIZES)
    conveyor1, conveyor2, k, _ = blocks.ports[64]
    assert conveyor1.r_ohm == pytest.approx(22.6e3, rel=1e-3)
    assert conveyor2.r_ohm == pytest.approx(22.3e3, rel=1e-3)
    assert k == pytest.approx(0.989, rel=1e-3)
    assert blocks.unit_f[SIZES[0]] == pytest.approx(1.25e-12, rel=1e-2, abs=0)
    assert blocks.buffer_input_f == pytest.approx(24e-15, rel=2e-2, abs=0)
    assert blocks.buffer.pole_hz == pytest.approx(32e6, rel=0.05)


@pytest.mark.parametrize("name", ["port1_64.txt", "port2_64.txt", "follow_64.txt", "buffer.txt", "units.txt",
                                  "noise_x2.txt", "noise_combined.txt", "noise_vcm.txt"])
def test_block_record_missing(tmp_path, name):
    shutil.copytree(CASES / "model_blocks", tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(RecordError, match="no such record"):
        model_bench.read_blocks(tmp_path, [64], SIZES)


@pytest.mark.parametrize("name", ["port1_64.txt", "port2_64.txt", "buffer.txt", "noise_z2.txt"])
def test_block_record_garbled(tmp_path, name):
    shutil.copytree(CASES / "model_blocks", tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / name).read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        model_bench.read_blocks(tmp_path, [64], SIZES)


def test_block_record_of_another_code(tmp_path):
    shutil.copytree(CASES / "model_blocks", tmp_path, dirs_exist_ok=True)
    with pytest.raises(RecordError, match="port1_90"):
        model_bench.read_blocks(tmp_path, [64, 90], SIZES)


def test_noise_records_inconsistent(tmp_path):
    shutil.copytree(CASES / "model_blocks", tmp_path, dirs_exist_ok=True)
    # a sum far louder than its parts can hold gives no correlation
    rows = [line.split() for line in (tmp_path / "noise_combined.txt").read_text().splitlines() if line.strip()]
    (tmp_path / "noise_combined.txt").write_text("".join(f"{f} {float(v) * 10:.8e}\n" for f, v in rows))
    with pytest.raises(RecordError, match="not consistent"):
        model_bench.read_blocks(tmp_path, [64], SIZES)


def test_model_bench_refuses_a_netlist_without_the_core(bench_without_core, tmp_path):
    done = bench_without_core("eista.model_bench")
    assert done.returncode == 1
    assert "does not define eista_core" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


# the model against its own node equations, solved directly

def solved_out(filter, frequency, v_in=0.0, e_x1=0.0, e_x2=0.0, i_z2=0.0):
    """v_out for one set of sources, from the node equations of the biquad solved as a linear system.

    Conveyor 2's follower must have no delay here, so that its gain and the copy's delay stay apart.
    """
    out = []
    for f in frequency:
        s = 2j * math.pi * f
        z1, z2 = filter.conveyor1.impedance(s), filter.conveyor2.impedance(s)
        g1, g2 = filter.conveyor1.follower(s), filter.conveyor2.gain
        copy = filter.k * (1 - s * filter.k_delay_s)
        # node a: (g1 v_in + e_x1 - v_a) / Z1 + copy i_x2 + i_z2 = s C1 v_a, with i_x2 = s C2 v_b
        # X2: g2 v_a + e_x2 - v_b = Z2 i_x2
        matrix = np.array([[1 / z1 + s * filter.c1_f, -copy * s * filter.c2_f], [-g2, 1 + s * filter.c2_f * z2]])
        _, v_b = np.linalg.solve(matrix, np.array([(g1 * v_in + e_x1) / z1 + i_z2, e_x2]))
        out.append(v_b * filter.buffer.response(f))
    return np.array(out)


def uneven_filter():
    return model.Filter(10.2e-12, 5.1e-12, model.Conveyor(21e3, 5e-6, 0.992, 0.8e-9), model.Conveyor(23e3, 4e-6, 0.985),
                        0.97, model.Buffer(0.99, 30e6), 2e-9)


FREQUENCIES = np.array([10e3, 300e3, 1e6, 3e6])


@pytest.mark.parametrize("source, drive", [("source", {"v_in": 1.0}), ("x1", {"e_x1": 1.0}), ("x2", {"e_x2": 1.0}),
                                           ("z2", {"i_z2": 1.0})])
def test_each_transfer_against_the_node_equations(source, drive):
    filter = uneven_filter()
    expected = solved_out(filter, FREQUENCIES, **drive)
    assert np.allclose(filter.noise_transfers(FREQUENCIES)[source], expected, rtol=1e-9, atol=0)
    if source == "source":
        assert np.allclose(filter.response(FREQUENCIES), expected, rtol=1e-9, atol=0)


def test_copy_delay_and_follower_delay_in_the_crossing():
    # without inductance D(s) is exactly 1 + a1 s + a2 s^2, with the copy's delay in a2, and a follower delay
    # tau in the numerator moves the -90 degree crossing to w^2 = 1 / (a2 + a1 tau)
    c1, c2, r1, r2, k, gain2, tau, k_delay = 10e-12, 5e-12, 22e3, 23e3, 0.98, 0.99, 0.9e-9, 2e-9
    filter = model.Filter(c1, c2, model.Conveyor(r1, 0, 0.995, tau), model.Conveyor(r2, 0, gain2), k, k_delay_s=k_delay)
    a1 = c1 * r1 + c2 * r2 - gain2 * k * c2 * r1
    a2 = c1 * c2 * r1 * r2 + gain2 * k * k_delay * c2 * r1
    omega = 1 / math.sqrt(a2 + a1 * tau)
    assert filter.f0_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    assert filter.pole_hz() == pytest.approx(1 / (2 * math.pi * math.sqrt(a2)), rel=1e-12)

    gain = lambda w: abs(1 - 1j * w * tau) / abs(1 - a2 * w ** 2 + 1j * a1 * w)
    assert filter.q() == pytest.approx(gain(omega) / gain(2 * math.pi * model.LOW_HZ), rel=1e-9)


# the model as the bench builds it from the block simulations

UNIT = (28.87e-6, 28.87e-6)


def blocks(densities=None, beta=0.0, frequency=np.geomspace(10e3, 1e6, 81)):
    conveyor = model.Conveyor(22.5e3)
    return model_bench.Blocks({64: (conveyor, conveyor, 0.99, 1e-9)}, model.Buffer(0.99, 30e6), 12e-15, {UNIT: 1.25e-12},
                              frequency, densities or {}, np.full(len(frequency), beta))


def test_each_capacitance_on_its_own_node():
    capacitors = model_bench.CoreCapacitors({"a": {UNIT: 8}, "b": {UNIT: 4}}, {"a": 200e-15, "b": 90e-15})
    filter = model_bench.filter_model(blocks(), capacitors, 64)
    # C1: eight units and the wiring on a; C2: four units, the wiring on b and the buffer's input
    assert filter.c1_f == pytest.approx(10.2e-12, rel=1e-12, abs=0)
    assert filter.c2_f == pytest.approx(5.102e-12, rel=1e-12, abs=0)
    assert (filter.k, filter.k_delay_s) == (0.99, 1e-9)


def integrated(frequency, power):
    return math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))


def test_model_noise_holds_the_correlation_and_the_divider():
    frequency = np.geomspace(10e3, 1e6, 81)
    zero = np.zeros(len(frequency))
    # Z2's noise current is exactly beta times X2's noise voltage
    beta = 2e-5
    densities = {"x1": zero, "x2": np.full(len(frequency), 100e-9), "z2": np.full(len(frequency), 2e-12),
                 "buffer": zero, "vcm": np.full(len(frequency), 50e-9)}
    filter = biquad()
    transfers = filter.noise_transfers(frequency)
    source = 50e-9 ** 2 + model.resistor_density(model_bench.SOURCE_OHM, 27) ** 2
    power = np.abs(transfers["source"]) ** 2 * source + np.abs(transfers["x2"] + beta * transfers["z2"]) ** 2 * 1e-14
    noise = model_bench.model_noise_vrms(filter, blocks(densities, beta, frequency), 27)
    assert noise == pytest.approx(integrated(frequency, power), rel=1e-9)


def noise_records(folder, x2, z2, combined):
    grid = [line.split()[0] for line in (folder / "noise_x2.txt").read_text().splitlines() if line.strip()]
    for name, density in (("x2", x2), ("z2", z2), ("combined", combined)):
        (folder / f"noise_{name}.txt").write_text("".join(f"{f} {density:.10e}\n" for f in grid))


@pytest.mark.parametrize("sign", [1, -1])
def test_correlation_of_z2_with_x2_keeps_its_sign(tmp_path, sign):
    shutil.copytree(CASES / "model_blocks", tmp_path, dirs_exist_ok=True)
    # v(x2) + R i(z2) of 100 nV and 2 pA in or out of phase
    noise_records(tmp_path, 100e-9, 2e-12, abs(100e-9 + sign * model_bench.COMBINE_OHM * 2e-12))
    blocks = model_bench.read_blocks(tmp_path, [64], SIZES)
    assert np.allclose(blocks.beta, sign * 2e-5, rtol=1e-6, atol=0)


def test_filter_runs_in_parts_over_many_codes(monkeypatch, tmp_path):
    runs = []

    def simulator(deck, folder, name, minutes=10, temperature=None, supply=None):
        codes = [int(code) for code in re.findall(r"^alterparam code = (\d+)$", deck, re.M)]
        runs.append((name, codes, "noise v(out)" in deck))
        figures = {f"{figure}_{code}": 1.0 for code in codes for figure in ("f0_sim", "gain_low", "gain_f0", "gain_db_sim")}
        return figures | ({"noise_uvrms_sim": 86.0} if "noise v(out)" in deck else {})

    monkeypatch.setattr(ngspice, "run", simulator)
    codes = list(range(14, 81))
    result, noise = model_bench.simulate_filter(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, codes)
    assert sorted(result) == codes and noise == 86.0
    # every code once, the noise once at the nominal code in the last run
    assert [name for name, *_ in runs] == ["filter_14", "filter_46", "filter_78"]
    assert sum((part for _, part, _ in runs), []) == codes + [64]
    assert [noise for *_, noise in runs] == [False, False, True]
