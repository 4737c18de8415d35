"""Sampled trim bench: the trim run on the step at out as the receiver's ADC samples it, with the filter's own noise.

Run by signoff as a command bench (python3 -m eista.sampled_trim). With --summary it reads the record that
make sampled-trim writes and prints what holds at every corner.
"""

import argparse
import itertools
import os
import time as clock
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import ngspice, receiver, stepfit, trim
from .records import RecordError, read_columns
from .trim_bench import ROOT, at_code, core_netlist

STEP_TIME = 1e-6
STEP_EDGE = 10e-9
STEP_AMPLITUDES = (0.05, 0.2)
# the ADC record opens this long before the step
BASELINE = 1e-6
RATES = (5e6, 10e6, 20e6, 40e6)
RESOLUTIONS = (8, 10, 12, 14)
LENGTHS = (2.5e-6, 5e-6, 10e-6)
SEEDS = (1, 2, 3, 4)
# noise scale 0 is out alone, once, so that quantization can be told from noise
NOISE_SCALES = (0, 1, 2, 4)
# ADC input range from vcm, around out's level of 0.56 to 0.81 V above vcm
FULL_SCALE = (0.2, 1.2)
# a trimmed f0 holds the window with margin within this share of 1 MHz
MARGIN_WINDOW = 0.02

NOISE_SWEEP = "dec 40 10k 100meg"
NOISE_BAND = (10e3, 50e6)
NOISE_STEP = 5e-9
NOISE_POINTS = 2 ** 15
# the simulated noise must equal its own PWL points, and their rms the .noise integral, this closely
NOISE_TOLERANCE = 0.01
SETTLE_SHARE = 1e-3
CHECK_STEP = 0.5e-9

DECK = """\
* eista sampled trim
.include "{netlist}"
.include "{root}/benches/lib/fixture.inc"
.include "{header}"
.param step_v = {amplitude}
vin source vcm dc 0 ac 1 pwl(0 0 {start:g} 0 {end:g} {{step_v}})
{sources}{saved}.control
{probe}{control}
.endc
.end
"""

NOISE = """\
noise v(out) vin {sweep}
setplot noise1
wrdata noise_out.txt onoise_spectrum
destroy all
"""

STEP = """\
alterparam step_v = {amplitude}
reset
tran 2n {stop:.9g} 0 5n
wrdata {record} {vectors}
destroy all
"""

COLUMNS = ("corner amplitude_mv noise_scale seed rate_msps bits length_us samples trim_code f0_hz error_pct "
           "fit_f0_hz fit_q residual_pct evaluations cpu_ms")


def deck(header, netlist, control, sources="", saved=""):
    return DECK.format(netlist=core_netlist(netlist), root=ROOT, header=header, amplitude=STEP_AMPLITUDES[0],
                       start=STEP_TIME, end=STEP_TIME + STEP_EDGE, sources=sources,
                       saved=f".save {saved}\n" if saved else "", probe=ngspice.SUPPLY_PROBE, control=control)


def noise_density(path):
    frequency, density = read_columns(path)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RecordError(f"{path}: not a noise density against rising frequency")
    return frequency, density


def traces(path, count):
    """time and count vectors of a wrdata record, which repeats the time ahead of each vector."""
    columns = read_columns(path, columns=2 * count)
    time = columns[0]
    if any(not np.array_equal(columns[2 * index], time) for index in range(count)):
        raise RecordError(f"{path}: the vectors are not on one time grid")
    return time, [columns[2 * index + 1] for index in range(count)]


def settling(time, value, amplitude, share=SETTLE_SHARE):
    """Time from the step until value stays within share of amplitude of its level over the last microsecond."""
    final = np.mean(value[time >= time[-1] - 1e-6])
    outside = np.nonzero(np.abs(value - final) > share * amplitude)[0]
    if not len(outside) or time[outside[-1]] <= STEP_TIME:
        raise RecordError("the step never leaves its final level")
    if time[outside[-1]] >= time[-1] - 1e-6:
        raise RecordError(f"the step has not settled within {share:.1%} by the record's end")
    return time[outside[-1]] - STEP_TIME


class Counted:
    """Counts the step-model evaluations of the fit, each over the whole record."""

    def __enter__(self):
        self.calls = 0
        self.original = stepfit.unit_step

        def counted(*arguments, **options):
            self.calls += 1
            return self.original(*arguments, **options)

        stepfit.unit_step = counted
        return self

    def __exit__(self, *details):
        stepfit.unit_step = self.original


def sampling_phase(seed, rate):
    """A fixed, seeded offset of the ADC clock from the step, within one sample."""
    return np.random.default_rng([seed, int(rate)]).uniform(0, 1) / rate


def trim_record(instants, volts):
    """The trim on one record: (code, fit, evaluations, cpu_ms) or the reason it refused."""
    started = clock.process_time()
    try:
        with Counted() as counter:
            code, fit = trim.trim(instants, volts, trim.NOMINAL_CODE)
    except RecordError as error:
        return str(error)
    return code, fit, counter.calls, (clock.process_time() - started) * 1e3


def points(time, vcm, records):
    """Every swept point of one step amplitude: (key, outcome). records maps (scale, seed) to out + noise."""
    low, high = vcm + FULL_SCALE[0], vcm + FULL_SCALE[1]
    for (scale, seed), value in records.items():
        for rate, bits, length in itertools.product(RATES, RESOLUTIONS, LENGTHS):
            key = (scale, seed, rate, bits, length)
            start = STEP_TIME - BASELINE + sampling_phase(seed, rate)
            instants, sampled = receiver.sample(time, value, rate, start, BASELINE + length)
            codes, clipped = receiver.quantize(sampled, bits, low, high)
            if clipped:
                yield key, len(instants), f"{clipped} samples outside the ADC range {low:.3f} to {high:.3f} V"
                continue
            yield key, len(instants), trim_record(instants, receiver.code_volts(codes, bits, low, high))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eista.sampled_trim")
    parser.add_argument("--table", default="sampled_trim.txt", help="file, in the run folder, for every point")
    parser.add_argument("--summary", nargs="+", metavar="RECORD", help="summarize records rather than run the bench")
    parser.add_argument("--describe", action="store_true", help="print the bench's settings as record comments")
    arguments = parser.parse_args(argv)
    if arguments.summary:
        return summary(arguments.summary)
    if arguments.describe:
        return describe()
    header, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # output noise at the step's code
    ngspice.run(deck(header, netlist, NOISE.format(sweep=NOISE_SWEEP)), folder, "noise")
    frequency, density = noise_density(folder / "noise_out.txt")
    band_rms = receiver.band_rms(frequency, density, NOISE_BAND)
    print(f"noise_band_uvrms = {band_rms * 1e6:.4g}")
    print(f"noise_1meg_uvrms = {receiver.band_rms(frequency, density, (NOISE_BAND[0], 1e6)) * 1e6:.4g}")
    print(f"noise_above_band_uvrms = {receiver.band_rms(frequency, density, (NOISE_BAND[1], frequency[-1])) * 1e6:.4g}")

    # noise waveforms, each a series source between out and an ADC node of its own
    stop = STEP_TIME + max(LENGTHS) + 1 / min(RATES) + 0.1e-6
    used = int(np.ceil(stop / NOISE_STEP)) + 1
    waveforms = {}
    for scale, seed in itertools.product(NOISE_SCALES, SEEDS):
        if scale:
            waveforms[scale, seed] = scale * receiver.noise_waveform(frequency, density, NOISE_STEP, NOISE_POINTS,
                                                                    seed, NOISE_BAND)
    sized = max(abs(receiver.pwl_rms(waveform) / scale / band_rms - 1) for (scale, _), waveform in waveforms.items())
    print(f"noise_sized_error_pct = {sized * 100:.3g}")
    if sized > NOISE_TOLERANCE:
        raise RecordError(f"a noise waveform's rms is {sized:.1%} off the .noise integral")
    names = [f"adc_{scale}_{seed}" for scale, seed in waveforms]
    sources = "".join(receiver.pwl_source(f"vnoise_{scale}_{seed}", f"adc_{scale}_{seed}", "out", waveform[:used],
                                          NOISE_STEP) for (scale, seed), waveform in waveforms.items())
    vectors = ["v(out)", "v(vcm)"] + [f"v({name})" for name in names]
    control = "".join(STEP.format(amplitude=amplitude, stop=stop, record=f"step_{index}.txt", vectors=" ".join(vectors))
                      for index, amplitude in enumerate(STEP_AMPLITUDES))
    ngspice.run(deck(header, netlist, control, sources, " ".join(vectors + ["v(vdd)"])), folder, "step", minutes=30)

    rows, codes = [], set()
    for index, amplitude in enumerate(STEP_AMPLITUDES):
        time, (out, vcm, *noisy) = traces(folder / f"step_{index}.txt", len(vectors))
        millivolts = round(amplitude * 1e3)

        # the simulated noise against its own points
        grid = np.arange(0, time[-1], CHECK_STEP)
        worst = 0.0
        for (scale, seed), value in zip(waveforms, noisy):
            simulated = np.interp(grid, time, value - out)
            wanted = np.interp(grid, np.arange(used) * NOISE_STEP, waveforms[scale, seed][:used])
            worst = max(worst, np.sqrt(np.mean((simulated - wanted) ** 2)) / np.sqrt(np.mean(wanted ** 2)))
        print(f"noise_applied_error_pct_{millivolts}mv = {worst * 100:.3g}")
        if worst > NOISE_TOLERANCE:
            raise RecordError(f"the simulated noise differs from its PWL points by {worst:.1%} rms")
        print(f"step_settle_us_{millivolts}mv = {settling(time, out, amplitude) * 1e6:.4g}")

        # the trim as the CI bench runs it, on out itself
        whole = trim_record(time, out)
        if isinstance(whole, str):
            raise RecordError(f"the trim refuses out itself at {millivolts} mV: {whole}")
        print(f"trim_code_unsampled_{millivolts}mv = {whole[0]}")
        codes.add(whole[0])

        records = {(0, SEEDS[0]): out} if 0 in NOISE_SCALES else {}
        records.update(zip(waveforms, noisy))
        level = float(np.median(vcm))
        for (scale, seed, rate, bits, length), samples, outcome in points(time, level, records):
            key = f"{millivolts} {scale} {seed} {rate / 1e6:g} {bits} {length * 1e6:g} {samples}"
            if isinstance(outcome, str):
                rows.append((key, None, f"refused: {outcome}"))
                continue
            code, fit, evaluations, cpu_ms = outcome
            codes.add(code)
            rows.append((key, code, f"{fit.f0_hz:.6g} {fit.q:.4f} {fit.residual * 100:.4f} {evaluations} {cpu_ms:.1f}"))

    # f0 at every code the trim gave, on the transistors
    control = "".join(f"{at_code(code, f'f0_code_{code}_hz')}destroy all\n" for code in sorted(codes))
    figures = ngspice.run(deck(header, netlist, control, saved="v(xdut.b) v(source) v(vcm) v(vdd)"), folder, "codes")
    f0 = {}
    for code in sorted(codes):
        if f"f0_code_{code}_hz" not in figures:
            raise ngspice.SimulationError(f"no f0 at code {code}")
        f0[code] = figures[f"f0_code_{code}_hz"]
        print(f"f0_code_{code}_hz = {f0[code]:.6g}")

    with open(folder / arguments.table, "w") as table:
        table.write(f"# {COLUMNS}\n")
        for key, code, rest in rows:
            if code is None:
                table.write(f"{corner} {key} {rest}\n")
            else:
                error = (f0[code] / trim.TARGET_HZ - 1) * 100
                table.write(f"{corner} {key} {code} {f0[code]:.6g} {error:+.3f} {rest}\n")
    refused = sum(code is None for _, code, _ in rows)
    print(f"points = {len(rows)}")
    print(f"refused_points = {refused}")
    return 0


def describe():
    amplitudes = ", ".join(f"{amplitude * 1e3:g}" for amplitude in STEP_AMPLITUDES)
    print(f"# step at in: {amplitudes} mV from vcm at {STEP_TIME * 1e6:g} us with a {STEP_EDGE * 1e9:g} ns edge, "
          f"through the 1 kohm source, code {trim.NOMINAL_CODE}, 2 pF at out, refsel low")
    print(f"# noise: a PWL source in series with out for each seed (1 to {len(SEEDS)}) and scale "
          f"({', '.join(str(scale) for scale in NOISE_SCALES if scale)} times the filter's own), its points "
          f"{NOISE_STEP * 1e9:g} ns apart over a period of {NOISE_POINTS} points; each frequency bin from "
          f"{NOISE_BAND[0] / 1e3:g} kHz to {NOISE_BAND[1] / 1e6:g} MHz carries the power of the .noise density at out "
          "of the same corner and code at a seeded phase, and the PWL's sinc^2 roll-off is taken out ahead")
    print(f"# noise check: every waveform's rms within {NOISE_TOLERANCE:.0%} of the .noise integral over that band "
          f"(noise_sized_error_pct), and the simulated series voltage within {NOISE_TOLERANCE:.0%} rms of the waveform "
          "(noise_applied_error_pct); scale 0 is out alone, once")
    print(f"# ADC: ideal, {', '.join(str(bits) for bits in RESOLUTIONS)} bits over vcm + {FULL_SCALE[0]:g} V to "
          f"vcm + {FULL_SCALE[1]:g} V, code centres as volts; rates {', '.join(f'{rate / 1e6:g}' for rate in RATES)} MS/s; "
          f"the record opens {BASELINE * 1e6:g} us before the step at a seeded clock phase and runs "
          f"{', '.join(f'{length * 1e6:g}' for length in LENGTHS)} us past it (length_us)")
    print(f"# trim: eista.trim.trim at code {trim.NOMINAL_CODE} on each record; f0_hz is the -90 degree crossing at node b "
          "from AC at the trimmed code on the same corner's transistors, error_pct against 1 MHz")
    print("# computation: samples in the record, evaluations of the step model over the record by the 5-parameter "
          "least-squares fit (Jacobian columns included), CPU time of the fit in ms")
    print(f"# step_settle_us: from the step until out stays within {SETTLE_SHARE:.1%} of the step of its final level, "
          "without noise; trim_code_unsampled: the trim on out itself over the whole transient, as the trim bench runs it")
    return 0


def read_record(paths):
    """Points of the record as (corner, key, outcome), key (amplitude_mv, scale, seed, rate, bits, length) and outcome
    (error_pct, evaluations) or the reason the trim refused, and runs that failed as (corner, None, why). A line
    that is none of these fails."""
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such record")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[1] == "failed:":
                    rows.append((words[0], None, " ".join(words[2:])))
                    continue
                key = (int(words[1]), int(words[2]), int(words[3]), float(words[4]), int(words[5]), float(words[6]))
                int(words[7])
                if words[8] == "refused:" and len(words) > 9:
                    outcome = " ".join(words[9:])
                elif len(words) == len(COLUMNS.split()):
                    figures = [int(words[8])] + [float(word) for word in words[9:]]
                    outcome = (figures[2], int(words[14]))
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise RecordError(f"{path}:{number}: not a point of the record: {line.strip()[:80]!r}") from None
            rows.append((words[0], key, outcome))
    if not rows:
        raise RecordError("the record holds no point")
    return rows


def summary(paths):
    """For each amplitude, noise scale, rate, resolution and length over every corner and seed: how many points hold
    the window with margin, land within it and were refused, the worst error and the trim's time and computation."""
    rows = read_record(paths)
    corners = sorted({corner for corner, _, _ in rows})
    failed = sorted({corner for corner, key, _ in rows if key is None})
    groups = defaultdict(list)
    for corner, key, outcome in rows:
        if key is not None:
            amplitude, scale, _, rate, bits, length = key
            groups[amplitude, scale, rate, bits, length].append((corner, outcome))
    print("# amplitude_mv noise_scale rate_msps bits length_us points within_margin within_window refused "
          "worst_error_pct worst_corner trim_us evaluations_max")
    holding = []
    for group in sorted(groups):
        outcomes = groups[group]
        trimmed = [(abs(outcome[0]), outcome[0], corner, outcome[1]) for corner, outcome in outcomes
                   if not isinstance(outcome, str)]
        within = sum(size <= trim.WINDOW * 100 for size, *_ in trimmed)
        margin = sum(size <= MARGIN_WINDOW * 100 for size, *_ in trimmed)
        worst = max(trimmed, default=None)
        amplitude, scale, rate, bits, length = group
        text = f"{worst[1]:+.3f} {worst[2]}" if worst else "- -"
        evaluations = max((count for *_, count in trimmed), default="-")
        print(f"{amplitude} {scale} {rate:g} {bits} {length:g} {len(outcomes)} {margin} {within} "
              f"{len(outcomes) - len(trimmed)} {text} {BASELINE * 1e6 + length:g} {evaluations}")
        if margin == len(outcomes) and {corner for corner, _ in outcomes} == set(corners) - set(failed):
            holding.append(group)
    print(f"# points whose every corner ({', '.join(corners)}) and seed lands within {MARGIN_WINDOW:.0%} of 1 MHz: "
          "amplitude_mv noise_scale rate_msps bits length_us")
    for amplitude, scale, rate, bits, length in holding:
        print(f"holds {amplitude} {scale} {rate:g} {bits} {length:g}")
    if failed:
        print(f"summary failed: no run at {' '.join(failed)}")
        return 1
    if not holding:
        print("summary failed: no point holds the window with margin at every corner")
        return 1
    return 0


if __name__ == "__main__":
    ngspice.run_command(main)
