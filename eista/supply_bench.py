"""Supply bench: the trim once at 27 C and 3.3 V with the reference on, then f0 with that code at the corner's
temperature, at 3.3 V and at the supply of the run.

Run by signoff as a command bench (python3 -m eista.supply_bench).
"""

import math

from . import ngspice, one_trim_bench, trim_bench

TRIM_SUPPLY = 3.3

# a smaller change of supply gives no slope
SHORTEST_STEP_V = 0.05


def run_supply():
    return one_trim_bench.signoff_number("SIGNOFF_VDD", "supply")


def check_step(supply, nominal=TRIM_SUPPLY):
    if not abs(supply - nominal) >= SHORTEST_STEP_V:
        raise ngspice.SimulationError(f"the run's supply of {supply:g} V lies within {SHORTEST_STEP_V:g} V of "
                                      f"{nominal:g} V, so no slope against supply can be formed")


def slope_pct_per_v(f0_nominal_hz, f0_hz, supply, nominal=TRIM_SUPPLY):
    """The change of f0 from the nominal supply, in % of f0 there per volt, as a magnitude."""
    check_step(supply, nominal)
    if not (math.isfinite(f0_hz) and math.isfinite(f0_nominal_hz) and f0_hz > 0 and f0_nominal_hz > 0):
        raise ngspice.SimulationError(f"no slope from f0 of {f0_nominal_hz:g} and {f0_hz:g} Hz")
    return 100 * abs(f0_hz - f0_nominal_hz) / abs(supply - nominal) / f0_nominal_hz


def main():
    header, netlist, folder = ngspice.environment()
    trim_bench.core_netlist(netlist)
    temperature = one_trim_bench.corner_temperature()
    supply = run_supply()
    check_step(supply)

    # trim at 27 C and 3.3 V, the corner's process and passives
    at_trim = f".temp {one_trim_bench.TRIM_TEMP:g}\n.param vdd={TRIM_SUPPLY:g}\n{one_trim_bench.REFERENCE_ON}"
    untrimmed, code, fit = trim_bench.trim_step(header, netlist, folder, "untrimmed_27c_3v3", at_trim,
                                                one_trim_bench.TRIM_TEMP, TRIM_SUPPLY)
    print(f"f0_untrimmed_27c_3v3_hz = {untrimmed['f0_untrimmed_hz']:.6g}")
    trim_bench.print_fit(fit)
    print(f"trim_code = {code}")

    # that code at the corner's temperature, which the header sets, first at 3.3 V
    at_nominal = f".param vdd={TRIM_SUPPLY:g}\n{one_trim_bench.REFERENCE_ON}"
    nominal = ngspice.run(trim_bench.deck(header, netlist, trim_bench.at_code(code, "f0_3v3_hz"), at_nominal),
                          folder, "supply_3v3", temperature=temperature, supply=TRIM_SUPPLY)
    print(f"f0_3v3_hz = {nominal['f0_3v3_hz']:.6g}")
    print(f"q_3v3 = {nominal['gain_f0'] / nominal['gain_low']:.5g}")

    # then at the run's supply, which the header sets too
    control = trim_bench.at_code(code, "f0_one_trim_supply_hz")
    shifted = ngspice.run(trim_bench.deck(header, netlist, control, one_trim_bench.REFERENCE_ON), folder,
                          "supply_run", temperature=temperature, supply=supply)
    print(f"f0_one_trim_supply_hz = {shifted['f0_one_trim_supply_hz']:.6g}")
    print(f"q_one_trim_supply = {shifted['gain_f0'] / shifted['gain_low']:.5g}")
    slope = slope_pct_per_v(nominal["f0_3v3_hz"], shifted["f0_one_trim_supply_hz"], supply)
    print(f"f0_supply_pct_per_v = {slope:.4g}")
    print(f"supply_v = {supply:g}")
    print(f"supply_temp_c = {temperature:g}")
    return 0


if __name__ == "__main__":
    ngspice.run_command(main)
