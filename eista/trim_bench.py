"""Trim bench: one step response at the nominal code, the trim procedure, then AC at the chosen code
and a search for the code whose f0 lies nearest 1 MHz.

Run by signoff as a command bench (python3 -m eista.trim_bench).
"""

import re
from pathlib import Path

from . import ngspice, trim
from .records import read_columns

ROOT = Path(__file__).resolve().parents[1]
STEP_TIME = 1e-6

F0_AND_Q = """\
ac dec 100 1k 10meg
let response = v(xdut.b) / (v(source) - v(vcm))
let phase = cph(response) * 180 / pi
let gain = mag(response)
meas ac {name} when phase=-90
meas ac gain_low find gain at=10k
meas ac gain_f0 find gain at={name}
"""

# the step at out that the trim fits
STEP_RECORD = """\
destroy all
tran 2n 12u 0 5n
wrdata step_out.txt v(out)
"""


def core_netlist(path):
    """The cells that signoff hands the bench. The core must be among them, because no include here defines it."""
    path = Path(path)
    if not path.is_file() or not re.search(r"(?im)^\.subckt\s+eista_core\s", path.read_text()):
        raise ngspice.SimulationError(f"{path} does not define eista_core")
    return path


def deck(header, netlist, control, setting=""):
    """The filter in its bench, with the corner's header last so that its vdd wins.

    setting holds lines that must win over the header, such as another .temp. The control lines start
    with ngspice.SUPPLY_PROBE, so that a run can check its supply.
    """
    return f"""* eista trim
.include "{core_netlist(netlist)}"
.include "{ROOT}/benches/lib/fixture.inc"
.include "{header}"
{setting}
vin source vcm dc 0 ac 1 pwl(0 0 {STEP_TIME:g} 0 {STEP_TIME + 10e-9:g} 0.05)
.save v(out) v(xdut.b) v(source) v(vcm) v(vdd)
.control
{ngspice.SUPPLY_PROBE}{control}
.endc
.end
"""


def trim_step(header, netlist, folder, name="untrimmed", setting="", temperature=None, supply=None):
    """AC and one step at the nominal code, then the trim. Returns the run's figures, the code and the fit."""
    control = F0_AND_Q.format(name="f0_untrimmed_hz") + STEP_RECORD
    figures = ngspice.run(deck(header, netlist, control, setting), folder, name, temperature=temperature,
                          supply=supply)
    time, value = read_columns(Path(folder) / "step_out.txt")
    code, fit = trim.trim(time, value, trim.NOMINAL_CODE)
    return figures, code, fit


def print_fit(fit):
    """The step fit's figures, as every trim bench prints them."""
    print(f"f0_fit_hz = {fit.f0_hz:.6g}")
    print(f"q_fit = {fit.q:.5g}")
    print(f"fit_residual = {fit.residual:.3g}")


def at_code(code, name):
    """Control lines for f0 and Q at this code."""
    return f"alterparam code = {code}\nreset\n" + F0_AND_Q.format(name=name)


def searched_code(figures):
    """The code that benches/lib/search.inc printed, which must be a used code."""
    if "search_code" not in figures:
        raise ngspice.SimulationError("the search printed no code")
    code = figures["search_code"]
    if not (trim.LOWEST_CODE <= code <= trim.HIGHEST_CODE and code == round(code)):
        raise ngspice.SimulationError(f"the search ended on {code:g}, not a used code")
    return int(code)


def main():
    header, netlist, folder = ngspice.environment()

    # untrimmed: AC for the record, one step at out for the trim
    untrimmed, code, fit = trim_step(header, netlist, folder)
    print(f"f0_untrimmed_hz = {untrimmed['f0_untrimmed_hz']:.6g}")
    print_fit(fit)
    print(f"alpha = {trim.ALPHA:g}")
    print(f"fit_to_phase = {trim.FIT_TO_PHASE:g}")
    print(f"trim_code = {code}")

    # trimmed, after the search for the code nearest 1 MHz in the same run
    search = f'.include "{ROOT}/benches/lib/search.inc"'
    trimmed = ngspice.run(deck(header, netlist, at_code(code, "f0_trimmed_hz"), search), folder, "trimmed")
    search_code = searched_code(trimmed)
    print(f"f0_trimmed_hz = {trimmed['f0_trimmed_hz']:.6g}")
    print(f"q = {trimmed['gain_f0'] / trimmed['gain_low']:.5g}")
    print(f"search_code = {search_code}")
    print(f"trim_code_error = {abs(code - search_code)}")
    return 0


if __name__ == "__main__":
    ngspice.run_command(main)
