"""Parameters of the Verilog-A view (va/eista.va), taken from the model at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from . import model

NOMINAL_CODE = 64
# codes over which f0 proportional to code^alpha is fitted
LAW_CODES = (32, 64, 128)
SOURCE_OHM = 1e3
# the benches' iref drive: 10 uA from vdd with 10 Mohm across it
PIN_SOURCE_A = 10e-6
PIN_SHUNT_OHM = 10e6

# the order of the model card, as the view declares them
NAMES = ("f0_hz", "q", "gain", "alpha", "code_nominal", "iref_nominal_a", "buffer_gain", "buffer_pole_hz",
         "out_offset_v", "vcm_ratio", "vcm_ohm", "vcm_f", "iref_pin_v", "iref_reference_a", "idd_a",
         "noise_in", "noise_out")


class ViewError(ValueError):
    """Figures from which no view can be made."""


@dataclass(frozen=True)
class Levels:
    """The top level's operating point at the nominal code with refsel low, and its vcm admittance."""
    vdd_v: float
    vcm_v: float
    out_v: float
    iref_v: float
    supply_a: float        # current out of the bench's vdd source, the iref drive included
    vcm_siemens: float     # real part of the admittance at vcm
    vcm_f: float           # its imaginary part over omega

    def __post_init__(self):
        values = tuple(vars(self).values())
        if not all(math.isfinite(value) for value in values):
            raise ViewError(f"operating point figures that are not finite: {values}")
        if not (0 < self.vcm_v < self.vdd_v and 0 < self.iref_v < self.vdd_v and self.vcm_siemens > 0):
            raise ViewError(f"vcm at {self.vcm_v:.4g} V, iref at {self.iref_v:.4g} V, "
                            f"vcm conductance {self.vcm_siemens:.4g} S with vdd at {self.vdd_v:.4g} V")

    @property
    def pin_a(self):
        return PIN_SOURCE_A + (self.vdd_v - self.iref_v) / PIN_SHUNT_OHM

    @property
    def idd_a(self):
        """The block's own supply current, without what enters at the iref pin."""
        idd = self.supply_a - self.pin_a
        if not idd > 0:
            raise ViewError(f"supply current of {idd:.4g} A once the iref drive is taken off")
        return idd


def law_exponent(codes, f0_hz):
    """alpha of f0 proportional to code^alpha, by least squares in log-log."""
    codes = np.asarray(codes, dtype=float)
    f0_hz = np.asarray(f0_hz, dtype=float)
    if codes.shape != f0_hz.shape or len(codes) < 2 or len(set(codes)) != len(codes):
        raise ViewError("alpha needs f0 at two or more distinct codes")
    if not (np.all(np.isfinite(f0_hz)) and np.all(f0_hz > 0) and np.all(codes > 0)):
        raise ViewError(f"f0 of {f0_hz} Hz at codes {codes} gives no exponent")
    alpha = float(np.polyfit(np.log(codes), np.log(f0_hz), 1)[0])
    if not 0 < alpha <= 1:
        raise ViewError(f"f0 rises as code^{alpha:.4g}")
    return alpha


def biquad_q(q, f0_hz, low_hz=model.LOW_HZ):
    """The pole Q of a plain biquad whose gain at f0 over its gain at low_hz is q."""
    x = low_hz / f0_hz
    if not (math.isfinite(q) and 0 < x < 1 and q > x):
        raise ViewError(f"no biquad at {f0_hz:.4g} Hz reads Q = {q:.4g} against {low_hz:.4g} Hz")
    return math.sqrt(q * q - x * x) / (1 - x * x)


def response(parameters, frequency):
    """v_out / v_in of the view at its nominal code and current."""
    x = np.asarray(frequency, dtype=float) / parameters["f0_hz"]
    biquad = parameters["gain"] / (1 - x * x + 1j * x / parameters["q"])
    pole = 1 + 1j * np.asarray(frequency, dtype=float) / parameters["buffer_pole_hz"]
    return biquad * parameters["buffer_gain"] / pole


def band_power(frequency, density):
    """Trapezoidal integral of a power density over the grid."""
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def noise_densities(parameters, frequency, model_vrms, buffer_density, temp_c):
    """noise_in and noise_out, so that the view's output noise over the grid equals model_vrms.

    noise_out carries the buffer's own noise, flat at its mean power. The view's divider and the
    source resistor are shaped as in the view, and noise_in takes the rest through the view's response.
    """
    frequency = np.asarray(frequency, dtype=float)
    buffer_density = np.asarray(buffer_density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or buffer_density.shape != frequency.shape:
        raise ViewError("the noise grid must be rising and match the buffer's density")
    if not (math.isfinite(model_vrms) and model_vrms > 0 and np.all(np.isfinite(buffer_density))):
        raise ViewError(f"model noise of {model_vrms} V rms")
    span = frequency[-1] - frequency[0]
    buffer_power = band_power(frequency, buffer_density ** 2)
    noise_out = math.sqrt(buffer_power / span)

    kt = model.BOLTZMANN * (temp_c + 273.15)
    omega = 2 * np.pi * frequency
    divider = 4 * kt * parameters["vcm_ohm"] / abs(1 + 1j * omega * parameters["vcm_ohm"] * parameters["vcm_f"]) ** 2
    shape = abs(response(parameters, frequency)) ** 2
    source_power = band_power(frequency, (4 * kt * SOURCE_OHM + divider) * shape)
    rest = model_vrms ** 2 - buffer_power - source_power
    if not rest > 0:
        raise ViewError(f"the model's {model_vrms * 1e6:.4g} uV rms leave no noise for the core "
                        f"after the buffer and the source")
    return math.sqrt(rest / band_power(frequency, shape)), noise_out


def parameters(filters, blocks, levels, model_vrms, temp_c, reference_a=None):
    """The view's parameters from the model at each of LAW_CODES, its noise and the top level's levels.

    filters maps a code to its model.Filter, blocks is model_bench.Blocks of the same corner.
    reference_a is the reference's current; without it the card leaves refsel high uncharacterised.
    """
    if NOMINAL_CODE not in filters:
        raise ViewError(f"no model at the nominal code {NOMINAL_CODE}")
    codes = sorted(filters)
    alpha = law_exponent(codes, [filters[code].f0_hz() for code in codes])
    nominal = filters[NOMINAL_CODE]
    f0 = nominal.f0_hz()
    values = {
        "f0_hz": f0,
        "q": biquad_q(nominal.q(), f0),
        "gain": nominal.conveyor1.gain * nominal.conveyor2.gain,
        "alpha": alpha,
        "code_nominal": NOMINAL_CODE,
        "iref_nominal_a": levels.pin_a,
        "buffer_gain": nominal.buffer.gain,
        "buffer_pole_hz": nominal.buffer.pole_hz,
        "out_offset_v": levels.out_v - levels.vcm_v,
        "vcm_ratio": levels.vcm_v / levels.vdd_v,
        "vcm_ohm": 1 / levels.vcm_siemens,
        "vcm_f": max(levels.vcm_f, 0.0),
        "iref_pin_v": levels.iref_v,
        "iref_reference_a": 0.0 if reference_a is None else reference_a,
        "idd_a": levels.idd_a,
    }
    if reference_a is not None and not (math.isfinite(reference_a) and reference_a > 0):
        raise ViewError(f"reference current of {reference_a} A")
    values["noise_in"], values["noise_out"] = noise_densities(values, blocks.noise_frequency, model_vrms,
                                                              blocks.densities["buffer"], temp_c)
    for name in NAMES:
        if not math.isfinite(values[name]):
            raise ViewError(f"{name} is not finite")
    return values


def model_card(values, name, comments):
    """A .model card of the view, its comment lines first."""
    missing = [key for key in NAMES if key not in values]
    if missing:
        raise ViewError(f"no value for {', '.join(missing)}")
    lines = [f"* {line}" for line in comments]
    lines.append(f".model {name} eista")
    lines += [f"+ {key}={values[key]:.6g}" for key in NAMES]
    return "\n".join(lines) + "\n"
