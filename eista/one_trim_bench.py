"""One-time trim bench: the trim at 27 C with the reference on, then f0 at the corner's temperature with that code.

Run by signoff as a command bench (python3 -m eista.one_trim_bench).
"""

import math
import os

from . import ngspice, trim_bench

TRIM_TEMP = 27.0
REFERENCE_ON = ".param refsel=1"


def signoff_number(variable, what):
    """A number that signoff hands the bench in its environment."""
    text = os.environ.get(variable, "")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ngspice.SimulationError(f"{variable} of {text!r} is not a {what}: run this bench through signoff")
    return value


def corner_temperature():
    return signoff_number("SIGNOFF_TEMP", "temperature")


def main():
    header, netlist, folder = ngspice.environment()
    trim_bench.core_netlist(netlist)
    temperature = corner_temperature()

    # trim at 27 C, the corner's process and supply
    at_trim = f".temp {TRIM_TEMP:g}\n{REFERENCE_ON}"
    untrimmed, code, fit = trim_bench.trim_step(header, netlist, folder, "untrimmed_27c", at_trim, TRIM_TEMP)
    trimmed = ngspice.run(trim_bench.deck(header, netlist, trim_bench.at_code(code, "f0_27c_hz"), at_trim),
                          folder, "trimmed_27c", temperature=TRIM_TEMP)
    print(f"f0_untrimmed_27c_hz = {untrimmed['f0_untrimmed_hz']:.6g}")
    trim_bench.print_fit(fit)
    print(f"trim_code = {code}")
    print(f"f0_27c_hz = {trimmed['f0_27c_hz']:.6g}")
    print(f"q_27c = {trimmed['gain_f0'] / trimmed['gain_low']:.5g}")

    # the same code at the corner's own temperature, which the header sets
    control = trim_bench.at_code(code, "f0_one_trim_hz")
    corner = ngspice.run(trim_bench.deck(header, netlist, control, REFERENCE_ON), folder, "one_trim",
                         temperature=temperature)
    print(f"f0_one_trim_hz = {corner['f0_one_trim_hz']:.6g}")
    print(f"q_one_trim = {corner['gain_f0'] / corner['gain_low']:.5g}")
    print(f"one_trim_temp_c = {temperature:g}")
    return 0


if __name__ == "__main__":
    ngspice.run_command(main)
