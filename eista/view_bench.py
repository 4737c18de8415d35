"""View bench: the Verilog-A view, with its parameters from the model at this corner, against the filter on transistors.

Run by signoff as a command bench (python3 -m eista.view_bench). Both are measured at out in the same
fixture, because the view has no node b.
"""

import os
from pathlib import Path

from . import model, model_bench, ngspice, one_trim_bench, view
from .trim_bench import ROOT, core_netlist

OSDI = ROOT / "build" / "va" / "eista.osdi"
SOURCE = ROOT / "va" / "eista.va"
CARD = "eista_view.mod"
MODEL_NAME = "eista_view"
GENERATOR = "python3 -m eista.view_bench"

AT_OUT = """\
ac dec 100 1k 10meg
let response = v(out) / (v(source) - v(vcm))
let phase = cph(response) * 180 / pi
let gain = mag(response)
meas ac f0_{name}_hz when phase=-90
meas ac gain_low_{name} find gain at=10k
meas ac gain_f0_{name} find gain at=f0_{name}_hz
destroy all
"""

# operating point, then the admittance at vcm from 1 A of ac current with in at rest
LEVELS = """\
op
let level_vdd_v = v(vdd)
let level_vcm_v = v(vcm)
let level_out_v = v(out)
let level_iref_v = v(iref)
let level_supply_a = -i(vdd)
print level_vdd_v level_vcm_v level_out_v level_iref_v level_supply_a
destroy all
alter @vin[acmag] = 0
alter @ivcm[acmag] = 1
ac lin 1 {hz:g} {hz:g}
let admittance = 1 / v(vcm)
let level_vcm_siemens = real(admittance)
let level_vcm_f = imag(admittance) / (2 * pi * {hz:g})
print level_vcm_siemens level_vcm_f
destroy all
alter @ivcm[acmag] = 0
alter @vin[acmag] = 1
"""
ADMITTANCE_HZ = 100e3
# the card's levels and iref pin are those of the pin mode, which a later .param sets over the header's
PIN_MODE = ".param refsel=0"

TRANSISTORS = """\
* eista view bench, the filter on transistors
.include "{netlist}"
.include "{root}/benches/lib/fixture.inc"
.include "{header}"
{setting}
vin source vcm dc 0 ac 1
ivcm 0 vcm dc 0 ac 0
.save v(out) v(source) v(vcm) v(vdd) v(iref) i(vdd)

.control
{control}
.endc
.end
"""

VIEW = """\
* eista view bench, the Verilog-A view
.subckt eista vdd vss in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd
neista vdd vss in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd {model}
.ends eista
.include "{card}"
.include "{root}/benches/lib/drive.inc"
.include "{header}"
vin source vcm dc 0 ac 1

.control
pre_osdi {osdi}
{control}
noise v(out) vin {sweep}
setplot noise2
let noise_uvrms_view = onoise_total * 1e6
print noise_uvrms_view
.endc
.end
"""


def compiled_view(osdi=OSDI, source=SOURCE):
    """The view's .osdi, which must have been compiled from the present source."""
    osdi, source = Path(osdi), Path(source)
    if not osdi.is_file():
        raise ngspice.SimulationError(f"{osdi} is missing: make view compiles it")
    if not source.is_file() or osdi.stat().st_mtime < source.stat().st_mtime:
        raise ngspice.SimulationError(f"{osdi} is older than {source}: make view recompiles it")
    return osdi


def figures_of(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ngspice.SimulationError(f"{what} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def f0_and_q(figures, name, what):
    f0, low, peak = figures_of(figures, (f"f0_{name}_hz", f"gain_low_{name}", f"gain_f0_{name}"), what)
    if not (f0 > 0 and low > 0 and peak > 0):
        raise ngspice.SimulationError(f"{what}: f0 {f0:.4g} Hz, gain {low:.4g} at 10 kHz and {peak:.4g} at f0")
    return f0, peak / low


def simulate_transistors(header, netlist, folder):
    """The levels with refsel low, whatever the run's mode, then f0 and Q at out in the run's own mode."""
    code = f"alterparam code = {view.NOMINAL_CODE}\nreset\n"
    deck = lambda control, setting: TRANSISTORS.format(netlist=netlist, root=ROOT, header=header, control=control,
                                                      setting=setting)
    figures = ngspice.run(deck(code + LEVELS.format(hz=ADMITTANCE_HZ), PIN_MODE), folder, "levels", minutes=30)
    names = [f"level_{field}" for field in view.Levels.__dataclass_fields__]
    levels = view.Levels(*figures_of(figures, names, "the transistors' operating point"))
    figures = ngspice.run(deck(code + AT_OUT.format(name="sim"), ""), folder, "transistors", minutes=30)
    return levels, f0_and_q(figures, "sim", "the transistors' AC at out")


def simulate_view(header, folder, card, osdi):
    control = f"alterparam code = {view.NOMINAL_CODE}\nreset\n" + AT_OUT.format(name="view")
    deck = VIEW.format(model=MODEL_NAME, card=card, root=ROOT, header=header, osdi=osdi, control=control,
                       sweep=model_bench.NOISE_SWEEP)
    figures = ngspice.run(deck, folder, "view", minutes=5)
    f0, q = f0_and_q(figures, "view", "the view's AC at out")
    (noise,) = figures_of(figures, ("noise_uvrms_view",), "the view's .noise")
    return f0, q, noise


def main():
    header, netlist, folder = ngspice.environment()
    netlist = core_netlist(netlist)
    osdi = compiled_view()
    temp_c = one_trim_bench.corner_temperature()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # the model at each law code, from the blocks alone
    capacitors = model_bench.read_core(netlist)
    blocks = model_bench.simulate_blocks(header, netlist, folder, view.LAW_CODES, capacitors.sizes)
    filters = {code: model_bench.filter_model(blocks, capacitors, code) for code in view.LAW_CODES}
    model_vrms = model_bench.model_noise_vrms(filters[view.NOMINAL_CODE], blocks, temp_c)

    reference_a = model_bench.reference_current(header, netlist, folder)

    # levels and the reference point on transistors
    levels, (f0_sim, q_sim) = simulate_transistors(header, netlist, folder)

    # parameters, then the view in the same fixture
    values = view.parameters(filters, blocks, levels, model_vrms, temp_c, reference_a)
    comments = [f"generated by {GENERATOR} (make view-params) for corner {corner}, {temp_c:g} C, "
                f"vdd {levels.vdd_v:g} V; do not edit",
                "f0, Q, gain, alpha, buffer and noise from the model of eista/model.py fed by the blocks alone; "
                "levels, vcm's admittance, iref pin and supply current from the top level's operating point "
                "at code 64 with refsel low",
                "iref_reference_a from the reference's own block simulation into the DAC's input"]
    card = folder / CARD
    card.write_text(view.model_card(values, MODEL_NAME, comments))
    f0_view, q_view, noise_view = simulate_view(header, folder, card, osdi)

    print(f"alpha = {values['alpha']:.5g}")
    print(f"f0_model_hz = {filters[view.NOMINAL_CODE].f0_hz():.6g}")
    print(f"q_model = {filters[view.NOMINAL_CODE].q():.5g}")
    print(f"f0_view_hz = {f0_view:.6g}")
    print(f"f0_sim_hz = {f0_sim:.6g}")
    print(f"f0_error_pct = {model.error_pct(f0_view, f0_sim):.4f}")
    print(f"q_view = {q_view:.5g}")
    print(f"q_sim = {q_sim:.5g}")
    print(f"q_error_pct = {model.error_pct(q_view, q_sim):.4f}")
    print(f"noise_uvrms_view = {noise_view:.4g}")
    print(f"noise_uvrms_model = {model_vrms * 1e6:.4g}")
    print(f"reference_ua = {reference_a * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    ngspice.run_command(main, model.ModelError, view.ViewError)
