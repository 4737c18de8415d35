"""The filter's model of errors and noise, from the parameters of its blocks.

Conveyor i is a follower from Y to X with gain g_i and port impedance
Z_i = R_i + s L_i, and conveyor 2 copies its X current into node a with gain k.
Conveyor 2's follower and its Z mirror each delay the copy a little, so
g2 k stands for g2 k (1 - s tau) with tau the sum of both delays. The node
equations

    node a:  (g1 v_in - v_a) / Z1 + k i_x2 = s C1 v_a
    node b:  i_x2 = (g2 v_a - v_b) / Z2 = s C2 v_b

give v_b / v_in = g1 g2 / D(s) with

    D(s) = (1 + s C1 Z1) (1 + s C2 Z2) - g2 k s C2 Z1
         = 1 + s (C1 R1 + C2 R2 - g2 k C2 R1)
             + s^2 (C1 C2 R1 R2 + (C1 - g2 k C2) L1 + C2 L2 + g2 k tau C2 R1) + O(s^3)

whose first two coefficients give the pole frequency and pole Q. The benches
take f0 as the -90 degree crossing of v_b / v_in and Q as |v_b / v_in| there
over its value at 10 kHz, so the model reads both the same way off its own
response, follower delays included. The buffer adds a gain and one pole
between node b and out.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# Q is the gain at f0 over the gain here, as the benches read it
LOW_HZ = 10e3


class ModelError(ValueError):
    """Parameters that describe no filter."""


@dataclass(frozen=True)
class Conveyor:
    r_ohm: float
    l_h: float = 0.0
    gain: float = 1.0
    delay_s: float = 0.0

    def impedance(self, s):
        return self.r_ohm + s * self.l_h

    def follower(self, s):
        return self.gain * (1 - s * self.delay_s)


@dataclass(frozen=True)
class Buffer:
    gain: float = 1.0
    pole_hz: float = math.inf

    def response(self, frequency):
        return self.gain / (1 + 1j * np.asarray(frequency, dtype=float) / self.pole_hz)


@dataclass(frozen=True)
class Filter:
    c1_f: float
    c2_f: float
    conveyor1: Conveyor
    conveyor2: Conveyor
    k: float = 1.0
    buffer: Buffer = Buffer()
    k_delay_s: float = 0.0

    def __post_init__(self):
        values = (self.c1_f, self.c2_f, self.conveyor1.r_ohm, self.conveyor2.r_ohm)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"capacitances and X-port resistances must be positive and finite: {values}")
        others = (self.k, self.k_delay_s, self.conveyor1.l_h, self.conveyor2.l_h, self.conveyor1.gain,
                  self.conveyor2.gain, self.conveyor1.delay_s, self.conveyor2.delay_s, self.buffer.gain)
        if not all(math.isfinite(value) for value in others):
            raise ModelError(f"parameters that are not finite: {others}")
        if not self.buffer.pole_hz > 0:
            raise ModelError(f"buffer pole at {self.buffer.pole_hz} Hz")

    @property
    def copy_gain(self):
        """k as node a sees it, through conveyor 2's own follower gain."""
        return self.conveyor2.gain * self.k

    @property
    def copy_delay_s(self):
        return self.conveyor2.delay_s + self.k_delay_s

    def copy(self, s):
        return self.copy_gain * (1 - s * self.copy_delay_s)

    def coefficients(self):
        """a1 and a2 of D(s) = 1 + a1 s + a2 s^2 + ..."""
        c1, c2, k = self.c1_f, self.c2_f, self.copy_gain
        r1, r2 = self.conveyor1.r_ohm, self.conveyor2.r_ohm
        l1, l2 = self.conveyor1.l_h, self.conveyor2.l_h
        a1 = c1 * r1 + c2 * r2 - k * c2 * r1
        a2 = c1 * c2 * r1 * r2 + (c1 - k * c2) * l1 + c2 * l2 + k * self.copy_delay_s * c2 * r1
        if not (a1 > 0 and a2 > 0):
            raise ModelError(f"D(s) = 1 + {a1:.3g} s + {a2:.3g} s^2 is not a stable low-pass")
        return a1, a2

    def pole_hz(self):
        return 1 / (2 * math.pi * math.sqrt(self.coefficients()[1]))

    def pole_q(self):
        a1, a2 = self.coefficients()
        return math.sqrt(a2) / a1

    def denominator(self, frequency):
        """D(s) in full, Z1 and Z2 with their inductance, at s = j 2 pi f."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        z1, z2 = self.conveyor1.impedance(s), self.conveyor2.impedance(s)
        return (1 + s * self.c1_f * z1) * (1 + s * self.c2_f * z2) - self.copy(s) * s * self.c2_f * z1

    def node_b(self, frequency):
        """v_b / v_in."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.conveyor1.follower(s) * self.conveyor2.follower(s) / self.denominator(frequency)

    def response(self, frequency):
        """v_out / v_in."""
        return self.node_b(frequency) * self.buffer.response(frequency)

    def f0_hz(self):
        """The -90 degree crossing of v_b / v_in."""
        pole = self.pole_hz()
        grid = np.geomspace(pole / 10, pole * 10, 801)
        phase = np.unwrap(np.angle(self.node_b(grid)))
        below = np.flatnonzero(phase <= -math.pi / 2)
        if not len(below) or below[0] == 0:
            raise ModelError(f"v_b / v_in does not cross -90 degrees between {grid[0]:.4g} and {grid[-1]:.4g} Hz")
        low, high = grid[below[0] - 1], grid[below[0]]
        # the phase lies well inside (-180, 0) degrees here, so angle() needs no unwrapping
        for _ in range(60):
            middle = math.sqrt(low * high)
            if np.angle(self.node_b(middle)) > -math.pi / 2:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def q(self):
        """|v_b / v_in| at f0 over its value at LOW_HZ."""
        return float(abs(self.node_b(self.f0_hz())) / abs(self.node_b(LOW_HZ)))

    def gain_db(self, frequency=10e3):
        return float(20 * np.log10(abs(self.response(frequency))))

    def noise_transfers(self, frequency):
        """Each noise source's transfer to out, by the name under which its density is given.

        source: the source resistor and the divider, which enter with v_in
        x1, x2: the open-circuit noise voltage of each X port
        z2: conveyor 2's Z noise current with its X port open
        buffer: the buffer's own output noise
        """
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        d = self.denominator(frequency)
        to_out = self.buffer.response(frequency)
        g1, g2 = self.conveyor1.follower(s), self.conveyor2.follower(s)
        z1 = self.conveyor1.impedance(s)
        return {
            "source": g1 * g2 / d * to_out,
            "x1": g2 / d * to_out,
            "x2": (1 + s * self.c1_f * z1) / d * to_out,
            "z2": g2 * z1 / d * to_out,
            "buffer": np.ones_like(s),
        }


def resistor_density(r_ohm, temp_c):
    """Thermal noise voltage density of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * r_ohm)


def output_noise_vrms(model, frequency, densities, correlated=None):
    """Output noise in V rms over the frequency grid, each density shaped by its own transfer.

    densities maps a source of Filter.noise_transfers to its density on the grid
    (V or A per sqrt(Hz)). correlated maps a pair (first, second) to beta on the
    grid where the second source holds beta times the first, the rest of it being
    independent. Every other pair is taken as uncorrelated.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise grid must be at least two rising frequencies")
    transfers = model.noise_transfers(frequency)
    unknown = set(densities) - set(transfers)
    if unknown:
        raise ModelError(f"no transfer for noise sources {sorted(unknown)}")
    power = {}
    for name, density in densities.items():
        density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ModelError(f"noise density of {name} is not finite and positive")
        power[name] = density ** 2
    transfers = {name: transfers[name] for name in power}
    for (first, second), beta in (correlated or {}).items():
        if first not in power or second not in power:
            raise ModelError(f"correlated sources {first} and {second} need both densities")
        beta = np.broadcast_to(np.asarray(beta, dtype=float), frequency.shape)
        transfers[first] = transfers[first] + beta * transfers[second]
        power[second] = np.maximum(power[second] - beta ** 2 * power[first], 0.0)
    total = sum(np.abs(transfers[name]) ** 2 * power[name] for name in power)
    return float(math.sqrt(np.sum(np.diff(frequency) * (total[1:] + total[:-1]) / 2)))


def error_pct(model, simulated):
    """Magnitude of the model's error against the transistors, in percent."""
    if not (math.isfinite(model) and math.isfinite(simulated) and simulated != 0):
        raise ModelError(f"model {model} against simulation {simulated} gives no error")
    return 100 * abs(model - simulated) / abs(simulated)
