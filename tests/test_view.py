import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from eista import model, ngspice, view

ROOT = Path(__file__).resolve().parents[1]

# a plain view, far buffer pole, no noise
PLAIN = dict(f0_hz=1e6, q=0.7071, gain=1.0, alpha=0.55, code_nominal=64, iref_nominal_a=10e-6, buffer_gain=1.0,
             buffer_pole_hz=1e12, out_offset_v=0.7, vcm_ratio=0.5, vcm_ohm=50e3, vcm_f=10e-12, iref_pin_v=1.0,
             iref_reference_a=20e-6, idd_a=150e-6, noise_in=0.0, noise_out=0.0)


def levels(**change):
    values = dict(vdd_v=3.3, vcm_v=1.65, out_v=2.35, iref_v=1.0, supply_a=160.23e-6, vcm_siemens=2e-5, vcm_f=1e-11)
    return view.Levels(**(values | change))


def test_exponent_of_a_known_law():
    codes = [32, 64, 128]
    f0 = [1e6 * (code / 64) ** 0.55 for code in codes]
    assert view.law_exponent(codes, f0) == pytest.approx(0.55, rel=1e-9)
    assert view.law_exponent(codes[::-1], f0[::-1]) == pytest.approx(0.55, rel=1e-9)
    # f0 half as high again at the top code steepens the law
    assert view.law_exponent(codes, f0[:2] + [1.5 * f0[2]]) == pytest.approx(0.55 + math.log(1.5) / math.log(4), rel=1e-9)


@pytest.mark.parametrize("codes, f0", [([64], [1e6]), ([64, 64], [1e6, 1e6]), ([32, 64], [0.7e6, math.nan]),
                                       ([32, 64], [0.7e6, -1e6]), ([32, 64], [1e6, 0.7e6]), ([32, 64, 128], [1e6, 2e6])])
def test_no_exponent_from_bad_figures(codes, f0):
    with pytest.raises(view.ViewError):
        view.law_exponent(codes, f0)


def test_biquad_q_reads_back_the_gain_ratio():
    f0, pole_q = 1e6, 0.62
    x = model.LOW_HZ / f0
    ratio = abs(pole_q * (1 - x * x) + 1j * x)
    assert view.biquad_q(ratio, f0) == pytest.approx(pole_q, rel=1e-12)
    assert view.biquad_q(0.7071, 1e6) == pytest.approx(0.7071, rel=1e-3)


@pytest.mark.parametrize("q, f0", [(0.005, 1e6), (0.7, 5e3), (math.nan, 1e6)])
def test_no_biquad_q(q, f0):
    with pytest.raises(view.ViewError):
        view.biquad_q(q, f0)


def test_pin_current_and_supply_current():
    point = levels()
    assert point.pin_a == pytest.approx(10e-6 + 2.3 / 10e6, rel=1e-12)
    assert point.idd_a == pytest.approx(150e-6, rel=1e-9)
    with pytest.raises(view.ViewError, match="supply current"):
        levels(supply_a=9e-6).idd_a


@pytest.mark.parametrize("change", [dict(vcm_v=3.4), dict(iref_v=-0.1), dict(vcm_siemens=0.0), dict(out_v=math.nan)])
def test_levels_of_no_filter(change):
    with pytest.raises(view.ViewError):
        levels(**change)


def grid():
    return np.geomspace(10e3, 1e6, 41)


def expected_vrms(values, noise_in, noise_out, temp_c=27):
    frequency = grid()
    kt = model.BOLTZMANN * (temp_c + 273.15)
    omega = 2 * np.pi * frequency
    divider = 4 * kt * values["vcm_ohm"] / abs(1 + 1j * omega * values["vcm_ohm"] * values["vcm_f"]) ** 2
    shape = abs(view.response(values, frequency)) ** 2
    power = (4 * kt * view.SOURCE_OHM + divider + noise_in ** 2) * shape + noise_out ** 2
    return math.sqrt(view.band_power(frequency, power))


def test_noise_densities_give_back_the_total():
    values = PLAIN | dict(buffer_pole_hz=35e6, gain=0.98)
    total = expected_vrms(values, 80e-9, 12e-9)
    noise_in, noise_out = view.noise_densities(values, grid(), total, np.full(41, 12e-9), 27)
    assert noise_out == pytest.approx(12e-9, rel=1e-9)
    assert noise_in == pytest.approx(80e-9, rel=1e-9)


def test_noise_below_the_source_alone_is_refused():
    values = PLAIN | dict(buffer_pole_hz=35e6)
    with pytest.raises(view.ViewError, match="no noise for the core"):
        view.noise_densities(values, grid(), 0.5 * expected_vrms(values, 0.0, 0.0), np.zeros(41), 27)


@pytest.mark.parametrize("frequency, density, total", [(grid()[::-1], np.zeros(41), 1e-4), (grid(), np.zeros(40), 1e-4),
                                                       (grid(), np.zeros(41), math.nan)])
def test_garbled_noise_input(frequency, density, total):
    with pytest.raises(view.ViewError):
        view.noise_densities(PLAIN, frequency, total, density, 27)


def blocks(buffer_density=12e-9):
    return SimpleNamespace(noise_frequency=grid(), densities={"buffer": np.full(41, buffer_density)})


def filters(law=0.55):
    buffer = model.Buffer(0.99, 35e6)
    # R falls as code^-law, so f0 of the plain biquad rises as code^law
    return {code: model.Filter(10e-12, 5e-12, model.Conveyor(22.5e3 * (64 / code) ** law),
                               model.Conveyor(22.5e3 * (64 / code) ** law), 1.0, buffer) for code in view.LAW_CODES}


def test_parameters_from_the_model():
    models = filters()
    values = view.parameters(models, blocks(), levels(), 100e-6, 27)
    assert values["f0_hz"] == pytest.approx(models[64].f0_hz(), rel=1e-12)
    assert values["alpha"] == pytest.approx(0.55, rel=1e-6)
    assert values["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert values["out_offset_v"] == pytest.approx(0.7, rel=1e-9)
    assert values["vcm_ohm"] == pytest.approx(50e3, rel=1e-9)
    assert values["iref_nominal_a"] == pytest.approx(10.23e-6, rel=1e-9)
    assert values["iref_reference_a"] == 0.0
    assert view.parameters(models, blocks(), levels(), 100e-6, 27, reference_a=12e-6)["iref_reference_a"] == 12e-6
    assert expected_vrms(values, values["noise_in"], values["noise_out"]) == pytest.approx(100e-6, rel=1e-9)


def test_parameters_need_the_nominal_code_and_a_real_reference():
    models = filters()
    with pytest.raises(view.ViewError, match="nominal"):
        view.parameters({code: models[code] for code in (32, 128)}, blocks(), levels(), 100e-6, 27)
    with pytest.raises(view.ViewError, match="reference"):
        view.parameters(models, blocks(), levels(), 100e-6, 27, reference_a=-1e-6)


def test_model_card_holds_every_parameter():
    card = view.model_card(PLAIN, "eista_view", ["generated by a test"])
    assert card.startswith("* generated by a test\n.model eista_view eista\n")
    assert all(f"+ {name}=" in card for name in view.NAMES)
    with pytest.raises(view.ViewError, match="noise_out"):
        view.model_card({key: PLAIN[key] for key in view.NAMES[:-1]}, "eista_view", [])


# the view itself, compiled from its source and run in ngspice

DECK = """* view
.subckt eista vdd vss in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd
neista vdd vss in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista_view
.ends eista
.include "{card}"
.param vdd=3.3
.temp 27
vdd vdd 0 {{vdd}}
{bits}
vrefsel refsel 0 {refsel}
vpd pd 0 {pd}
iiref 0 iref {iref}
rshunt iref 0 1e15
rsource source in 1k
vin source vcm dc 0 ac 1
cload out 0 2p
xdut vdd 0 in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista
.control
pre_osdi {osdi}
op
let out_v = v(out)
let vcm_v = v(vcm)
let iref_v = v(iref)
let supply_a = -i(vdd)
print out_v vcm_v iref_v supply_a
{more}
.endc
.end
"""

AC = """ac dec 400 10k 100meg
let response = v(out) / (v(source) - v(vcm))
let phase = cph(response) * 180 / pi
let gain = mag(response)
meas ac f0_hz when phase=-90
meas ac gain_low find gain at=10k
meas ac gain_f0 find gain at=f0_hz
"""

NOISE = """noise v(out) vin dec 20 10k 1meg
setplot noise2
let noise_vrms = onoise_total
print noise_vrms
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not on the PATH, so the view can't be compiled")
    path = tmp_path_factory.mktemp("view") / "eista.osdi"
    subprocess.run(["openvaf", str(ROOT / "va" / "eista.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def run_view(osdi, folder, values=PLAIN, code=64, refsel=0.0, pd=0.0, iref=10e-6, more=AC):
    card = folder / "card.mod"
    card.write_text(view.model_card(values, "eista_view", []))
    bits = "\n".join(f"vb{bit} b{bit} 0 {3.3 if code >> bit & 1 else 0}" for bit in range(8))
    deck = DECK.format(card=card, osdi=osdi, bits=bits, refsel=refsel, pd=pd, iref=iref, more=more)
    return ngspice.run(deck, folder, "view")


def test_view_at_its_nominal_point(osdi, tmp_path):
    figures = run_view(osdi, tmp_path)
    assert figures["f0_hz"] == pytest.approx(1e6, rel=2e-3)
    assert figures["gain_f0"] / figures["gain_low"] == pytest.approx(0.7071, rel=2e-3)
    assert figures["gain_low"] == pytest.approx(1.0, rel=1e-3)
    assert figures["out_v"] == pytest.approx(2.35, abs=1e-6)
    assert figures["vcm_v"] == pytest.approx(1.65, abs=1e-6)
    assert figures["iref_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["supply_a"] == pytest.approx(150e-6, rel=1e-6)


def test_view_gain_and_buffer_pole(osdi, tmp_path):
    figures = run_view(osdi, tmp_path, PLAIN | dict(gain=0.98, buffer_gain=0.95, buffer_pole_hz=35e6))
    expected = abs(view.response(PLAIN | dict(gain=0.98, buffer_gain=0.95, buffer_pole_hz=35e6), 10e3))
    assert figures["gain_low"] == pytest.approx(expected, rel=1e-3)
    # the buffer's lag moves the crossing at out below f0
    assert 0.98e6 < figures["f0_hz"] < 0.995e6


@pytest.mark.parametrize("code", [1, 16, 128, 255])
def test_view_follows_the_code(osdi, tmp_path, code):
    figures = run_view(osdi, tmp_path, code=code)
    assert figures["f0_hz"] == pytest.approx(1e6 * (code / 64) ** 0.55, rel=3e-3)


def test_view_follows_the_pin_current(osdi, tmp_path):
    figures = run_view(osdi, tmp_path, iref=20e-6)
    assert figures["iref_v"] == pytest.approx(2.0, rel=1e-6)
    assert figures["f0_hz"] == pytest.approx(1e6 * 2 ** 0.55, rel=3e-3)


def test_view_follows_the_reference(osdi, tmp_path):
    figures = run_view(osdi, tmp_path, refsel=3.3, iref=0.0)
    assert figures["f0_hz"] == pytest.approx(1e6 * 2 ** 0.55, rel=3e-3)


def test_view_ignores_the_pin_with_refsel_high(osdi, tmp_path):
    # the pin draws nothing, so a tiny current lifts it far
    figures = run_view(osdi, tmp_path, refsel=3.3, iref=1e-12, more="")
    assert figures["iref_v"] > 10


def test_view_powered_down(osdi, tmp_path):
    figures = run_view(osdi, tmp_path, pd=3.3, more="")
    assert abs(figures["out_v"]) < 1e-6
    assert abs(figures["vcm_v"]) < 1e-6
    assert abs(figures["supply_a"]) < 1e-9


def test_view_noise_at_out_and_at_the_input(osdi, tmp_path):
    quiet = PLAIN | dict(vcm_ohm=1e-3, vcm_f=0.0)
    source = run_view(osdi, tmp_path, quiet, more=NOISE)["noise_vrms"]
    assert source == pytest.approx(expected_vrms(quiet, 0.0, 0.0), rel=0.02)
    figures = run_view(osdi, tmp_path, quiet | dict(noise_in=100e-9, noise_out=20e-9), more=NOISE)
    assert figures["noise_vrms"] == pytest.approx(expected_vrms(quiet, 100e-9, 20e-9), rel=0.02)
    divider = run_view(osdi, tmp_path, PLAIN, more=NOISE)["noise_vrms"]
    assert divider == pytest.approx(expected_vrms(PLAIN, 0.0, 0.0), rel=0.02)


@pytest.mark.parametrize("corner", ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"])
def test_committed_card_of_each_corner(corner):
    text = (ROOT / "va" / "corners" / f"eista_{corner}.mod").read_text()
    assert text.startswith(f"* generated by python3 -m eista.view_bench (make view-params) for corner {corner},")
    values = dict(line[2:].split("=") for line in text.splitlines() if line.startswith("+ "))
    assert list(values) == list(view.NAMES)
    assert 0.7e6 < float(values["f0_hz"]) < 1.4e6
    assert 0.6 < float(values["q"]) < 0.8
    assert 0.5 < float(values["alpha"]) < 0.6
