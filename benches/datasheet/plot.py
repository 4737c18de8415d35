"""Datasheet plots from signoff's run folders: python3 benches/datasheet/plot.py RUN... --layout GDS --into doc (make plots)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eista.ngspice import ERRORS, FIGURE
from eista.overshoot import overshoot_pct
from eista.records import RecordError, checked_trace, read_columns
from eista.thd import coherent_spectrum, thd_dbc

CONFIG = "benches/datasheet/eista_datasheet.toml"
SCRIPT = "benches/datasheet/plot.py"
BENCHES = ("response", "step", "thd", "noise_density")
LEAVES = ("eista_core", "eista_dac", "eista_ref", "eista_vcm", "eista_buffer")

RESPONSE_CODES = (14, 32, 64, 128, 255)
STEP_TIME = 1e-6
STEP_RECORDS = {14: "step_low.txt", 255: "step_high.txt"}
THD_FUNDAMENTAL = 100e3
THD_PERIODS = 5
THD_HARMONICS = range(2, 11)

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


def spectrum_dbc(time, value, frequency_hz, periods=THD_PERIODS):
    """Bin frequencies and levels relative to the fundamental over the window of eista.thd, dc left out."""
    _, magnitude = coherent_spectrum(time, value, frequency_hz, periods)
    fundamental = magnitude[periods]
    # a bin of exactly zero would have no level, so it is held 300 dB down
    level = 20 * np.log10(np.maximum(magnitude, 1e-15 * fundamental) / fundamental)
    frequency = np.arange(len(magnitude)) * (frequency_hz / periods)
    return frequency[1:], level[1:]


def hertz(value):
    scale, unit = (1e6, "MHz") if value >= 1e6 else (1e3, "kHz") if value >= 1e3 else (1.0, "Hz")
    digits = max(0, 2 - int(np.floor(np.log10(value / scale))))
    return f"{value / scale:.{digits}f} {unit}"


# run folders

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise RecordError(f"{self.folder}: no such run folder")
        self.corner = self.folder.name
        self.bench = self.folder.parent.name
        if self.folder.parent.parent.name != "spec":
            raise RecordError(f"{self.folder}: not a run folder of signoff (.../spec/BENCH/CORNER)")

    def record(self, name):
        return checked_trace(*read_columns(self.folder / name))

    def figure(self, name):
        path = self.folder / "run.log"
        if not path.is_file():
            raise RecordError(f"{path}: no such log")
        text = path.read_text()
        if error := ERRORS.search(text):
            raise RecordError(f"{path}: the run failed: {error.group(0).strip()}")
        values = [float(match[2]) for line in text.splitlines()
                  if (match := FIGURE.match(line)) and match[1].lower() == name]
        if len(values) != 1:
            raise RecordError(f"{path}: {len(values)} values of {name} where one is expected")
        return values[0]

    def netlist(self):
        path = self.folder / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path}: no such netlist")
        text = path.read_text()
        if all(re.search(rf"^\* {leaf}, extracted", text, re.M) for leaf in LEAVES):
            return "extracted leaves"
        if re.search(r"^\* eista_core, extracted", text, re.M):
            return "extracted core"
        if re.search(r"^\.subckt eista_core\b", text, re.M | re.I):
            return "schematic core"
        raise RecordError(f"{path}: no eista_core in the netlist")


# the commit that the runs simulated, named under every plot
commit = "unknown"


def caption(runs):
    netlists = ", ".join(sorted({run.netlist() for run in runs}))
    corners = " and ".join(run.corner for run in runs)
    return f"{netlists}, {corners}, signoff sim {CONFIG} {runs[0].bench} at commit {commit}\nplotted by {SCRIPT}"


def figure_with_caption(text):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    figure.text(0.5, 0.012, text, ha="center", va="bottom", fontsize=7, color="0.3", linespacing=1.4)
    return figure, axes


def save(figure, path, text):
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Description": text.replace("\n", ", ")})
    plt.close(figure)


# gain at out over the codes

def read_response(runs):
    run = single(runs)
    curves = {}
    for code in RESPONSE_CODES:
        frequency, gain = run.record(f"response_{code}.txt")
        curves[code] = (frequency, gain, run.figure(f"f0_code{code}_hz"))
    return curves, caption(runs)


def draw_response(data, path):
    curves, text = data
    figure, axes = figure_with_caption(text)
    for code, (frequency, gain, f0) in curves.items():
        axes.semilogx(frequency, gain, label=f"code {code}, f0 {hertz(f0)}")
    axes.set_xlim(1e3, 100e6)
    axes.set_ylim(-120, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, out against the source (dB)")
    axes.set_title("Gain at out over the trim codes")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path, text)


# step response

def read_step(runs):
    run = single(runs)
    steps = {}
    for code, name in STEP_RECORDS.items():
        time, value = run.record(name)
        steps[code] = (time, value, overshoot_pct(time, value, STEP_TIME))
    return steps, caption(runs)


def draw_step(data, path):
    steps, text = data
    figure, axes = figure_with_caption(text)
    for code, (time, value, overshoot) in steps.items():
        level = np.mean(value[time < STEP_TIME])
        axes.plot(time * 1e6, (value - level) * 1e3, label=f"code {code}, overshoot {overshoot:.2f}%")
    axes.set_xlim(0, time[-1] * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out less its level before the step (mV)")
    axes.set_title("Step response at out, 50 mV step at the source at 1 us")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path, text)


# spectrum at out

def read_thd(runs):
    run = single(runs)
    time, value = run.record("thd_out.txt")
    frequency, level = spectrum_dbc(time, value, THD_FUNDAMENTAL)
    distortion = thd_dbc(time, value, THD_FUNDAMENTAL, THD_PERIODS)
    return frequency, level, distortion, run.figure("search_code"), caption(runs)


def draw_thd(data, path):
    frequency, level, distortion, code, text = data
    figure, axes = figure_with_caption(text)
    # levels below the floor are beneath the accuracy of the transient, and are drawn at the floor
    floor = -160
    shown = frequency <= 1.2e6
    axes.vlines(frequency[shown] / 1e3, floor, np.maximum(level[shown], floor), color="tab:blue", linewidth=1.2)
    harmonics = np.array([n * THD_FUNDAMENTAL for n in THD_HARMONICS])
    marked = np.maximum(level[np.searchsorted(frequency, harmonics)], floor)
    axes.plot(harmonics / 1e3, marked, "v", color="tab:red", markersize=5, label="harmonics 2 to 10")
    for number, (x, y) in enumerate(zip(harmonics / 1e3, marked), THD_HARMONICS.start):
        axes.annotate(str(number), (x, y), xytext=(0, 6), textcoords="offset points", ha="center", fontsize=7)
    axes.set_xlim(0, 1200)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level at out (dBc)")
    axes.set_title(f"Spectrum at out, 100 mV peak at 100 kHz, code {code:.0f}, THD {distortion:.1f} dBc", fontsize=11)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, path, text)


# output noise density

def read_noise(runs):
    curves = []
    for run in runs:
        frequency, density = run.record("noise_density.txt")
        curves.append((run.corner, frequency, density, run.figure("noise_uvrms"), run.figure("search_code")))
    return curves, caption(runs)


def draw_noise(data, path):
    curves, text = data
    figure, axes = figure_with_caption(text)
    for corner, frequency, density, total, code in curves:
        axes.loglog(frequency, density * 1e9, label=f"{corner}, code {code:.0f}, {total:.1f} uV rms from 10 kHz to 1 MHz")
    axes.set_xlim(10e3, 10e6)
    limits = axes.get_ylim()
    ticks = [1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000]
    axes.set_yticks(ticks, labels=[str(tick) for tick in ticks])
    axes.set_ylim(limits)
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at out (nV/sqrt(Hz))")
    axes.set_title("Output noise density, f0 set to 1 MHz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path, text)


def single(runs):
    if len(runs) != 1:
        raise RecordError(f"{runs[0].bench}: {len(runs)} runs given where one corner is plotted")
    return runs[0]


PLOTS = {
    "response": (read_response, draw_response, "response.png"),
    "step": (read_step, draw_step, "step.png"),
    "thd": (read_thd, draw_thd, "thd_spectrum.png"),
    "noise_density": (read_noise, draw_noise, "noise_density.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/datasheet/plot.py")
    parser.add_argument("runs", nargs="+", help="run folders, .../spec/BENCH/CORNER")
    parser.add_argument("--layout", required=True, help="GDS of the drawn core")
    parser.add_argument("--into", required=True, help="folder of the PNGs")
    parser.add_argument("--commit", required=True, help="the commit that the runs simulated")
    arguments = parser.parse_args(argv)
    into = Path(arguments.into)
    global commit
    commit = arguments.commit

    # every record is read before any PNG is written
    try:
        runs = {}
        for folder in arguments.runs:
            run = Run(folder)
            if run.bench not in PLOTS:
                raise RecordError(f"{run.folder}: bench {run.bench} has no plot")
            runs.setdefault(run.bench, []).append(run)
        missing = [bench for bench in BENCHES if bench not in runs]
        if missing:
            raise RecordError(f"no run folder of {', '.join(missing)}")
        data = {bench: PLOTS[bench][0](runs[bench]) for bench in BENCHES}
        if not Path(arguments.layout).is_file():
            raise RecordError(f"{arguments.layout}: no such layout")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not into.is_dir():
        print(f"error: {into}: no such folder", file=sys.stderr)
        return 1

    for bench in BENCHES:
        PLOTS[bench][1](data[bench], into / PLOTS[bench][2])

    # the drawn core, by the script of make layout-png
    sys.path.insert(0, str(ROOT / "layout"))
    import plot_layout

    return plot_layout.main(arguments.layout, into / "eista_core.png")


if __name__ == "__main__":
    sys.exit(main())
