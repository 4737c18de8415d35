"""Model bench: the blocks simulated alone at this corner, the model built from them, and the filter on transistors.

Run by signoff as a command bench (python3 -m eista.model_bench). With --codes and --table it also writes
the model and the transistors at each of those codes into a table, for the long records. With refsel high
the DAC in the block simulations is fed by the reference's current, taken from the reference's own block
simulation at the same corner, temperature and supply. With --one-trim the model also picks the code
nearest 1 MHz at 27 C and 3.3 V and predicts f0 with that code at the run's temperature and supply.
"""

import argparse
import math
import os
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, ngspice, one_trim_bench, trim
from .records import RecordError, read_columns
from .trim_bench import ROOT, core_netlist

NOMINAL_CODE = 64
# a run over every used code would take most of an hour at the slow corners
CODES_PER_RUN = 32
PIN_DRIVE = "ireference vdd iref 10u\nrreference vdd iref 10meg"
TRIM_TEMP = 27.0
TRIM_SUPPLY = 3.3
PORT_BAND_HZ = (100e3, 2e6)
GAIN_HZ = 10e3
NOISE_SWEEP = "dec 20 10k 1meg"
SOURCE_OHM = 1e3
# weight of Z2 current in the sum whose noise gives its correlation with the X2 voltage
COMBINE_OHM = 20e3

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RecordError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


@dataclass
class CoreCapacitors:
    units: dict      # node: {(w, l): count} of cap_cmim units to vss
    wiring_f: dict   # node: every other capacitor on it, to any net

    @property
    def sizes(self):
        return sorted({size for node in self.units.values() for size in node})


def read_core(path, nodes=("a", "b")):
    """The capacitors on nodes a and b in the definition of eista_core that the netlist holds."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    body = re.search(r"(?ims)^\.subckt\s+eista_core\s.*?$(.*?)^\.ends", text)
    if not body:
        raise RecordError(f"{path} does not define eista_core")
    units = {node: defaultdict(int) for node in nodes}
    wiring = dict.fromkeys(nodes, 0.0)
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        name = words[0].lower()
        if name.startswith("x") and "cap_cmim" in (word.lower() for word in words):
            plus, minus = words[1], words[2]
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if plus in units and minus == "vss":
                units[plus][(spice_number(size["w"]), spice_number(size["l"]))] += 1
            elif plus in units or minus in units:
                raise RecordError(f"MIM unit {words[0]} sits between {plus} and {minus}")
        elif name.startswith("c"):
            if len(words) < 4:
                raise RecordError(f"capacitor line without a value: {line.strip()!r}")
            value = spice_number(words[3])
            for node in {words[1], words[2]} & set(nodes):
                wiring[node] += value
    for node in nodes:
        if not units[node]:
            raise RecordError(f"no MIM unit on node {node} in eista_core of {path}")
    return CoreCapacitors({node: dict(sizes) for node, sizes in units.items()}, wiring)


def fit_port(frequency, impedance, band=PORT_BAND_HZ):
    """R and L of Z = R + j w L, by least squares over the band."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise RecordError(f"fewer than 4 points of the port impedance in {band[0]:g} to {band[1]:g} Hz")
    omega, z = 2 * np.pi * frequency[inside], impedance[inside]
    if not np.all(np.isfinite(z)):
        raise RecordError("port impedance that is not finite")
    resistance = float(np.mean(z.real))
    inductance = float(np.sum(omega * z.imag) / np.sum(omega ** 2))
    if not resistance > 0:
        raise RecordError(f"X-port resistance of {resistance:.4g} ohm")
    return resistance, inductance


def fit_delay(frequency, response):
    """Gain and delay of g (1 - j w tau), by least squares over the record."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 4 or not np.all(np.isfinite(response)) or not np.all(response.real > 0):
        raise RecordError("no gain with a small lag to fit")
    omega = 2 * np.pi * frequency
    gain = float(np.mean(response.real))
    delay = float(-np.sum(omega * response.imag) / np.sum(omega ** 2) / gain)
    return gain, delay


def fit_pole(frequency, response):
    """Gain and pole of g / (1 + j f / fp), from the low end and the phase over the record."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    gain = abs(response[0])
    slope = -np.imag(response / gain) / np.real(response / gain)
    usable = (frequency > 0) & (slope > 0)
    if not gain > 0 or np.count_nonzero(usable) < 2:
        raise RecordError("no single-pole roll-off in the buffer's response")
    # tan(phase) = -f / fp, so the pole is the slope's inverse
    pole = float(np.sum(frequency[usable] ** 2) / np.sum(frequency[usable] * slope[usable]))
    return float(gain), pole


def complex_columns(path, pairs):
    """frequency and complex columns of a wrdata record of complex vectors."""
    # wrdata repeats the frequency ahead of each vector
    values = read_columns(path, columns=3 * pairs)
    frequency = values[0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency is not rising")
    if any(not np.array_equal(values[3 * n], frequency) for n in range(pairs)):
        raise RecordError(f"{path}: the vectors are not on one frequency grid")
    return frequency, [values[3 * n + 1] + 1j * values[3 * n + 2] for n in range(pairs)]


def noise_density(path):
    frequency, density = read_columns(path)
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise RecordError(f"{path}: not a noise density against rising frequency")
    return frequency, density


BLOCKS = """\
* eista model, blocks alone
.include "{netlist}"
.include "{header}"
{setting}
.option method=gear reltol=1e-4
.include "{root}/benches/lib/code.inc"

vdd vdd 0 {{vdd}}
{drive}
xdac vdd 0 iref b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf 0 eista_dac

* conveyor 1, Z to the rails as in the core
vy1 y1 0 dc {{vdd/2}} ac 0
x1 vdd 0 y1 x1 vdd 0 ib1 eista_cccii
ix1 0 x1 dc 0 ac 0

* conveyor 2, Z held where node a sits, its current copied into iz2 for .noise
vy2 y2 0 dc {{vdd/2}} ac 0
vz2 z2 0 {{vdd/2}}
x2 vdd 0 y2 x2 z2 z2 ib2 eista_cccii
ix2 0 x2 dc 0 ac 0
hz2 iz2 0 vz2 1
bcombined combined 0 v=v(x2)+{combine:g}*v(iz2)

* buffer on ibuf with the adc load, input held where node b sits
vbuffer bin 0 dc {{vdd/2}} ac 0
xbuffer vdd 0 bin out ibuf 0 eista_buffer
cload out 0 2p

* divider and MIM units alone
xvcm vdd 0 vcm 0 eista_vcm
vunit unit 0 dc 0 ac 0
{units}

.control
{control}
.endc
.end
"""

# the DAC's outputs sink from vdd, and only its input diode loads the reference
REFERENCE = """\
* eista model, the reference alone into the dac's input
.include "{netlist}"
.include "{header}"
{setting}
.option method=gear reltol=1e-4 itl1=1000
.include "{root}/benches/lib/code.inc"

vdd vdd 0 {{vdd}}
rrefsel vdd refsel 1k
rpd pd 0 1k
rreference vdd iref 10meg
xref vdd 0 iref refsel pd iout eista_ref
vsense iout idac 0
xdac vdd 0 idac b0 b1 b2 b3 b4 b5 b6 b7 vdd vdd vdd 0 eista_dac

* running state, not the loop's zero-current one
.nodeset v(xref.gp)={{vdd-1.3}} v(xref.gn)=0.85

.control
{probe}op
let reference_ua = i(vsense) * 1e6
print reference_ua
.endc
.end
"""

PORT = """\
alterparam code = {code}
reset
alter @ix1[acmag] = 1
ac lin 20 {low:g} {high:g}
wrdata port1_{code}.txt v(x1)
alter @ix1[acmag] = 0
alter @ix2[acmag] = 1
ac lin 20 {low:g} {high:g}
wrdata port2_{code}.txt v(x2) i(vz2)
alter @ix2[acmag] = 0
alter @vy1[acmag] = 1
alter @vy2[acmag] = 1
ac lin 20 {low:g} {high:g}
wrdata follow_{code}.txt v(x1) v(x2)
destroy all
"""

# output, input source and record of each .noise run, all at the nominal code
NOISE_RUNS = (("v(x1)", "vy1", "x1"), ("v(x2)", "vy2", "x2"), ("v(iz2)", "vy2", "z2"),
              ("v(combined)", "vy2", "combined"), ("v(out)", "vbuffer", "buffer"), ("v(vcm)", "vbuffer", "vcm"))

NOISE = """\
noise {output} {source} {sweep}
setplot noise1
wrdata noise_{name}.txt onoise_spectrum
destroy all
"""

BUFFER_AND_UNITS = """\
alter @vbuffer[acmag] = 1
alter @vunit[acmag] = 1
ac dec 10 10k 10meg
wrdata buffer.txt v(out) i(vbuffer)
wrdata units.txt i(vunit)
"""

FILTER = """\
* eista model, the filter on transistors
.include "{netlist}"
.include "{root}/benches/lib/fixture.inc"
.include "{header}"
vin source vcm dc 0 ac 1

.control
{control}
.endc
.end
"""

FILTER_AC = """\
alterparam code = {code}
reset
ac dec 100 1k 10meg
let response = v(xdut.b) / (v(source) - v(vcm))
let phase = cph(response) * 180 / pi
let gain = mag(response)
let output = db(v(out) / (v(source) - v(vcm)))
meas ac f0_sim_{code} when phase=-90
meas ac gain_low_{code} find gain at=10k
meas ac gain_f0_{code} find gain at=f0_sim_{code}
meas ac gain_db_sim_{code} find output at={gain:g}
destroy all
"""

FILTER_NOISE = """\
alterparam code = {code}
reset
noise v(out) vin {sweep}
setplot noise2
let noise_uvrms_sim = onoise_total * 1e6
print noise_uvrms_sim
"""


@dataclass
class Blocks:
    """What the block simulations give at one corner."""
    ports: dict        # code: (conveyor 1, conveyor 2, k, its delay)
    buffer: model.Buffer
    buffer_input_f: float
    unit_f: dict       # (w, l): capacitance of one MIM unit
    noise_frequency: np.ndarray
    densities: dict    # source: density on noise_frequency, without the source resistor
    beta: np.ndarray   # part of the Z2 noise current that follows the X2 noise voltage, A/V


def unit_lines(sizes):
    return "\n".join(f"xunit{n} unit 0 cap_cmim w={w:.6g} l={l:.6g}" for n, (w, l) in enumerate(sizes, 1))


def code_runs(codes, stem):
    """(name, codes, whether it is the last) of each run over at most CODES_PER_RUN of the codes."""
    for start in range(0, len(codes), CODES_PER_RUN):
        part = codes[start:start + CODES_PER_RUN]
        yield stem if len(codes) <= CODES_PER_RUN else f"{stem}_{part[0]}", part, start + CODES_PER_RUN >= len(codes)


def conditions(temperature=None, supply=None):
    """Lines that set another temperature or supply after the corner's header."""
    lines = [] if temperature is None else [f".temp {temperature:g}"]
    return "\n".join(lines + ([] if supply is None else [f".param vdd={supply:g}"]))


def reference_current(header, netlist, folder, temperature=None, supply=None):
    """The reference's current into the DAC's input in A, refsel high, at the corner or at the given conditions."""
    deck = REFERENCE.format(netlist=netlist, header=header, root=ROOT, setting=conditions(temperature, supply),
                            probe=ngspice.SUPPLY_PROBE if supply is not None else "")
    figures = ngspice.run(deck, folder, "reference", temperature=temperature, supply=supply)
    if "reference_ua" not in figures:
        raise ngspice.SimulationError("the reference's run printed no current")
    current = figures["reference_ua"] * 1e-6
    # below this the loop sits in its zero-current state
    if not 1e-6 < current < 100e-6:
        raise ngspice.SimulationError(f"the reference gives {current * 1e6:.4g} uA into the DAC")
    return current


def simulate_blocks(header, netlist, folder, codes, sizes, iref_a=None, temperature=None, supply=None):
    """Run the blocks alone at every code, then the noise, the buffer and the MIM units at the nominal code.

    The DAC's input is driven as the benches drive the iref pin, or fed iref_a alone where given (the
    reference's current). Temperature and supply, where given, replace the corner's own.
    """
    # the benches' 10 meg from vdd adds a few percent to the pin's current
    drive = PIN_DRIVE if iref_a is None else f"ireference vdd iref {iref_a:.6g}"
    for name, part, last in code_runs(codes, "blocks"):
        control = ngspice.SUPPLY_PROBE if supply is not None else ""
        control += "".join(PORT.format(code=code, low=PORT_BAND_HZ[0], high=PORT_BAND_HZ[1]) for code in part)
        if last:
            control += f"alterparam code = {NOMINAL_CODE}\nreset\n"
            control += "".join(NOISE.format(output=output, source=source, name=name, sweep=NOISE_SWEEP)
                               for output, source, name in NOISE_RUNS)
            control += BUFFER_AND_UNITS
        ngspice.run(BLOCKS.format(netlist=netlist, header=header, root=ROOT, units=unit_lines(sizes), combine=COMBINE_OHM,
                                  control=control, drive=drive, setting=conditions(temperature, supply)),
                    folder, name, minutes=30, temperature=temperature, supply=supply)
    return read_blocks(folder, codes, sizes)


def read_blocks(folder, codes, sizes):
    folder = Path(folder)
    ports = {}
    for code in codes:
        frequency, (z1,) = complex_columns(folder / f"port1_{code}.txt", 1)
        r1, l1 = fit_port(frequency, z1)
        frequency, (z2, iz2) = complex_columns(folder / f"port2_{code}.txt", 2)
        r2, l2 = fit_port(frequency, z2)
        # current injected into X comes out of Z, so the source sees it reversed
        k, k_delay = fit_delay(frequency, -iz2)
        frequency, (x1, x2) = complex_columns(folder / f"follow_{code}.txt", 2)
        (g1, delay1), (g2, delay2) = fit_delay(frequency, x1), fit_delay(frequency, x2)
        if not (0.5 < g1 < 1.1 and 0.5 < g2 < 1.1 and 0 < k < 2):
            raise RecordError(f"code {code}: follower gains {g1:.3g} and {g2:.3g}, copy gain {k:.3g}")
        ports[code] = (model.Conveyor(r1, l1, g1, delay1), model.Conveyor(r2, l2, g2, delay2), k, k_delay)

    frequency, (out, current) = complex_columns(folder / "buffer.txt", 2)
    gain, pole = fit_pole(frequency, out)
    at_1meg = int(np.argmin(abs(frequency - 1e6)))
    buffer_input = float(-current[at_1meg].imag / (2 * np.pi * frequency[at_1meg]))
    frequency, (current,) = complex_columns(folder / "units.txt", 1)
    at_1meg = int(np.argmin(abs(frequency - 1e6)))
    # one unit of each size is driven at once, so the total is shared out by area
    total = float(-current[at_1meg].imag / (2 * np.pi * frequency[at_1meg]))
    areas = np.array([w * l for w, l in sizes])
    unit = {size: total * area / areas.sum() for size, area in zip(sizes, areas)}
    if not (buffer_input > 0 and total > 0):
        raise RecordError(f"buffer input {buffer_input:.3g} F, MIM units {total:.3g} F")

    densities = {}
    noise_frequency = None
    for *_, source in NOISE_RUNS:
        grid, densities[source] = noise_density(folder / f"noise_{source}.txt")
        if noise_frequency is not None and not np.array_equal(grid, noise_frequency):
            raise RecordError(f"noise_{source}.txt is on another frequency grid")
        noise_frequency = grid
    # v(combined) = v(x2) + r i(z2), so its power holds 2 r times their cross-spectrum
    x2, z2 = densities["x2"] ** 2, densities["z2"] ** 2
    cross = (densities.pop("combined") ** 2 - x2 - COMBINE_OHM ** 2 * z2) / (2 * COMBINE_OHM)
    if np.any(x2 <= 0) or np.any(cross ** 2 > x2 * z2 * (1 + 1e-3) + 1e-60):
        raise RecordError("the noise of X2, of Z2 and of their sum are not consistent")
    beta = cross / x2
    return Blocks(ports, model.Buffer(gain, pole), buffer_input, unit, noise_frequency, densities, beta)


def filter_model(blocks, capacitors, code):
    conveyor1, conveyor2, k, k_delay = blocks.ports[code]
    node = {}
    for name in ("a", "b"):
        node[name] = sum(count * blocks.unit_f[size] for size, count in capacitors.units[name].items())
        node[name] += capacitors.wiring_f[name]
    return model.Filter(node["a"], node["b"] + blocks.buffer_input_f, conveyor1, conveyor2, k, blocks.buffer, k_delay)


def model_noise_vrms(filter, blocks, temp_c):
    densities = {source: blocks.densities[source] for source in ("x1", "x2", "z2", "buffer")}
    # the divider and the source resistor both reach out with the input
    densities["source"] = np.hypot(blocks.densities["vcm"], model.resistor_density(SOURCE_OHM, temp_c))
    return model.output_noise_vrms(filter, blocks.noise_frequency, densities, {("x2", "z2"): blocks.beta})


def simulate_filter(header, netlist, folder, codes):
    """f0, Q and gain of the filter at every code, in runs of at most CODES_PER_RUN codes, then its noise."""
    figures = {}
    for name, part, last in code_runs(codes, "filter"):
        control = "".join(FILTER_AC.format(code=code, gain=GAIN_HZ) for code in part)
        if last:
            control += FILTER_NOISE.format(code=NOMINAL_CODE, sweep=NOISE_SWEEP)
        figures |= ngspice.run(FILTER.format(netlist=netlist, header=header, root=ROOT, control=control),
                               folder, name, minutes=30)
    result = {}
    for code in codes:
        f0, low, peak, gain_db = (figures.get(f"{name}_{code}") for name in ("f0_sim", "gain_low", "gain_f0", "gain_db_sim"))
        if None in (f0, low, peak, gain_db):
            raise ngspice.SimulationError(f"the filter's AC at code {code} printed no f0, Q or gain")
        result[code] = (f0, peak / low, gain_db)
    if "noise_uvrms_sim" not in figures:
        raise ngspice.SimulationError("the filter's .noise printed no total")
    return result, figures["noise_uvrms_sim"]


def run_mode():
    """refsel of the run, which signoff hands the bench where it sweeps it and the decks default to low."""
    text = os.environ.get("SIGNOFF_REFSEL", "0")
    try:
        mode = float(text)
    except ValueError:
        mode = math.nan
    if mode not in (0, 1):
        raise ngspice.SimulationError(f"SIGNOFF_REFSEL of {text!r} is neither 0 nor 1")
    return int(mode)


def nearest_code(f0_by_code, target_hz=trim.TARGET_HZ):
    """The code whose f0 lies nearest the target, in ratio."""
    if not f0_by_code:
        raise model.ModelError("no code to choose from")
    return min(sorted(f0_by_code), key=lambda code: abs(math.log(f0_by_code[code] / target_hz)))


def model_trim(header, netlist, folder, capacitors, reference):
    """The used code whose model f0 lies nearest 1 MHz at 27 C and 3.3 V, and that f0.

    The law from code 64 gives the first guess, and the search walks on while the nearest code sits at
    the edge of the codes simulated.
    """
    folder.mkdir(exist_ok=True)
    iref_a = reference_current(header, netlist, folder, TRIM_TEMP, TRIM_SUPPLY) if reference else None
    run = lambda codes: simulate_blocks(header, netlist, folder, codes, capacitors.sizes, iref_a, TRIM_TEMP, TRIM_SUPPLY)
    blocks = run([NOMINAL_CODE])
    f0_nominal = filter_model(blocks, capacitors, NOMINAL_CODE).f0_hz()
    guess = NOMINAL_CODE * (trim.TARGET_HZ / f0_nominal) ** (1 / trim.ALPHA)
    center = min(max(round(guess), trim.LOWEST_CODE + 1), trim.HIGHEST_CODE - 1)
    f0_by_code = {}
    for _ in range(8):
        codes = [code for code in range(center - 1, center + 2) if code not in f0_by_code]
        if codes:
            blocks = run(codes)
            f0_by_code.update({code: filter_model(blocks, capacitors, code).f0_hz() for code in codes})
        code = nearest_code(f0_by_code)
        if code == center or code in (trim.LOWEST_CODE, trim.HIGHEST_CODE):
            return code, f0_by_code[code], iref_a
        center = code
    raise model.ModelError(f"no code nearest {trim.TARGET_HZ:g} Hz after eight steps from code {round(guess)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eista.model_bench")
    parser.add_argument("--codes", default=str(NOMINAL_CODE), help="codes to compare, as 14,64 or 14-255")
    parser.add_argument("--table", help="file, in the run folder, for the model and the transistors at each code")
    parser.add_argument("--one-trim", action="store_true",
                        help="trim the model at 27 C and 3.3 V and predict f0 with that code at the run's conditions")
    arguments = parser.parse_args(argv)
    codes = set()
    for part in arguments.codes.split(","):
        low, _, high = part.partition("-")
        codes.update(range(int(low), int(high or low) + 1))
    codes = sorted(codes | {NOMINAL_CODE})

    header, netlist, folder = ngspice.environment()
    netlist = core_netlist(netlist)
    temp_c = one_trim_bench.corner_temperature()
    reference = run_mode() == 1
    capacitors = read_core(netlist)

    # one trim by the model, in a folder of its own
    if arguments.one_trim:
        trim_code, f0_trim, trim_iref = model_trim(header, netlist, folder / "trim_27c_3v3", capacitors, reference)
        codes = sorted(set(codes) | {trim_code})

    iref_a = reference_current(header, netlist, folder) if reference else None
    blocks = simulate_blocks(header, netlist, folder, codes, capacitors.sizes, iref_a)
    simulated, noise_sim = simulate_filter(header, netlist, folder, codes)

    filter = filter_model(blocks, capacitors, NOMINAL_CODE)
    f0_sim, q_sim, gain_sim = simulated[NOMINAL_CODE]
    conveyor1, conveyor2, k, k_delay = blocks.ports[NOMINAL_CODE]
    print(f"r1_kohm = {conveyor1.r_ohm / 1e3:.5g}")
    print(f"r2_kohm = {conveyor2.r_ohm / 1e3:.5g}")
    print(f"l1_uh = {conveyor1.l_h * 1e6:.4g}")
    print(f"l2_uh = {conveyor2.l_h * 1e6:.4g}")
    print(f"k = {k:.5g}")
    print(f"k_delay_ns = {k_delay * 1e9:.4g}")
    print(f"follower_gain1 = {conveyor1.gain:.5g}")
    print(f"follower_gain2 = {conveyor2.gain:.5g}")
    print(f"follower_delay1_ns = {conveyor1.delay_s * 1e9:.4g}")
    print(f"follower_delay2_ns = {conveyor2.delay_s * 1e9:.4g}")
    print(f"c1_pf = {filter.c1_f * 1e12:.5g}")
    print(f"c2_pf = {filter.c2_f * 1e12:.5g}")
    print(f"wiring_a_ff = {capacitors.wiring_f['a'] * 1e15:.4g}")
    print(f"wiring_b_ff = {capacitors.wiring_f['b'] * 1e15:.4g}")
    print(f"buffer_input_ff = {blocks.buffer_input_f * 1e15:.4g}")
    print(f"buffer_gain = {blocks.buffer.gain:.5g}")
    print(f"buffer_pole_mhz = {blocks.buffer.pole_hz / 1e6:.4g}")
    print(f"f0_pole_hz = {filter.pole_hz():.6g}")
    print(f"q_pole = {filter.pole_q():.5g}")
    print(f"f0_model_hz = {filter.f0_hz():.6g}")
    print(f"f0_sim_hz = {f0_sim:.6g}")
    print(f"f0_error_pct = {model.error_pct(filter.f0_hz(), f0_sim):.4f}")
    print(f"q_model = {filter.q():.5g}")
    print(f"q_sim = {q_sim:.5g}")
    print(f"q_error_pct = {model.error_pct(filter.q(), q_sim):.4f}")
    print(f"gain_error_db_model = {filter.gain_db(GAIN_HZ):.4f}")
    print(f"gain_error_db_sim = {gain_sim:.4f}")
    print(f"noise_uvrms_model = {model_noise_vrms(filter, blocks, temp_c) * 1e6:.4g}")
    print(f"noise_uvrms_sim = {noise_sim:.4g}")
    print(f"refsel = {int(reference)}")
    if reference:
        print(f"reference_ua = {iref_a * 1e6:.5g}")

    if arguments.one_trim:
        f0_model_trimmed = filter_model(blocks, capacitors, trim_code).f0_hz()
        f0_sim_trimmed = simulated[trim_code][0]
        if reference:
            print(f"trim_reference_ua = {trim_iref * 1e6:.5g}")
        print(f"trim_code_model = {trim_code}")
        print(f"f0_trim_model_hz = {f0_trim:.6g}")
        print(f"f0_one_trim_model_hz = {f0_model_trimmed:.6g}")
        print(f"f0_one_trim_sim_hz = {f0_sim_trimmed:.6g}")
        print(f"one_trim_error_pct = {model.error_pct(f0_model_trimmed, f0_sim_trimmed):.4f}")

    if arguments.table:
        with open(folder / arguments.table, "w") as table:
            table.write("code f0_model_hz f0_sim_hz f0_error_pct q_model q_sim q_error_pct\n")
            for code in codes:
                filter = filter_model(blocks, capacitors, code)
                f0, q, _ = simulated[code]
                table.write(f"{code} {filter.f0_hz():.6g} {f0:.6g} {model.error_pct(filter.f0_hz(), f0):.4f} "
                            f"{filter.q():.5g} {q:.5g} {model.error_pct(filter.q(), q):.4f}\n")
    return 0


if __name__ == "__main__":
    ngspice.run_command(main, model.ModelError)
