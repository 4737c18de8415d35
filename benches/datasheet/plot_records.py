"""Datasheet plots from the records in doc/: python3 benches/datasheet/plot_records.py --into doc (make record-plots)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eista.records import RecordError

SCRIPT = "benches/datasheet/plot_records.py"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
MODES = (0, 1)
WIDTH, HEIGHT, DPI = 6.4, 4.4, 100
WRITTEN = re.compile(r"^# written by (make [\w-]+) at commit (\w+)")
CODE_TICKS = (14, 20, 32, 64, 128, 255)
F0_TICKS = (0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0)
MODE_WORDS = {0: "refsel low, iref pin", 1: "refsel high, on-chip reference"}


def provenance(lines, path):
    """The make target and commit that the record's first line names."""
    match = WRITTEN.match(lines[0]) if lines else None
    if not match:
        raise RecordError(f"{path}: the first line names no make target and commit")
    return match[1], match[2]


def data_lines(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    failed = [" ".join(row) for row in rows if "failed:" in row]
    if failed:
        raise RecordError(f"{path}: a failed row can't be plotted: {failed[0][:80]}")
    return lines, rows


def number(word, path):
    try:
        return float(word)
    except ValueError:
        raise RecordError(f"{path}: {word!r} is not a number") from None


def read_model_codes(path):
    """{(corner, mode): [(code, f0 model, f0 filter)]} of doc/model_codes.txt, and where it came from."""
    lines, rows = data_lines(path)
    origin = provenance(lines, path)
    curves = {}
    for row in rows:
        if len(row) != 9:
            raise RecordError(f"{path}: a row of {len(row)} words: {' '.join(row)[:80]}")
        corner, mode, code = row[0], int(number(row[1], path)), int(number(row[2], path))
        curves.setdefault((corner, mode), []).append((code, number(row[3], path), number(row[4], path)))
    missing = [f"{corner} refsel={mode}" for corner in CORNERS for mode in MODES if (corner, mode) not in curves]
    if missing:
        raise RecordError(f"{path}: no rows for {', '.join(missing)}")
    return {key: sorted(points) for key, points in curves.items()}, origin


def read_drift(path):
    """{(mode, sweep): [(point, f0 filter, f0 model)]} of doc/drift.txt at code 64, and where it came from."""
    lines, rows = data_lines(path)
    origin = provenance(lines, path)
    curves = {}
    for row in rows:
        if len(row) != 11 or not row[0].startswith("refsel=") or row[1] not in ("temp", "vdd"):
            raise RecordError(f"{path}: not a row of the drift record: {' '.join(row)[:80]}")
        mode, sweep = int(number(row[0][7:], path)), row[1]
        point = number(row[2] if sweep == "temp" else row[3], path)
        curves.setdefault((mode, sweep), []).append((point, number(row[4], path), number(row[6], path)))
    missing = [f"refsel={mode} {sweep}" for mode in MODES for sweep in ("temp", "vdd") if (mode, sweep) not in curves]
    if missing:
        raise RecordError(f"{path}: no rows for {', '.join(missing)}")
    return {key: sorted(points) for key, points in curves.items()}, origin


def caption(origin, record):
    target, commit = origin
    return f"{target} at commit {commit}, recorded in {record}, extracted leaves (filter) and model\nplotted by {SCRIPT}"


def save(figure, path, text):
    figure.text(0.5, 0.012, text, ha="center", va="bottom", fontsize=7, color="0.3", linespacing=1.4)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Description": text.replace("\n", ", ")})
    plt.close(figure)


def draw_f0_codes(data, path, record):
    curves, origin = data
    figure, panels = plt.subplots(1, 2, figsize=(WIDTH * 1.4, HEIGHT), dpi=DPI, sharey=True)
    for axes, mode in zip(panels, MODES):
        for index, corner in enumerate(CORNERS):
            codes, model, filter = zip(*curves[(corner, mode)])
            color = f"C{index}"
            axes.loglog(codes, [value / 1e6 for value in filter], color=color, label=corner)
            axes.loglog(codes, [value / 1e6 for value in model], color=color, linestyle="--", linewidth=0.8)
        axes.axhspan(0.97, 1.03, color="0.85", zorder=0)
        axes.set_xticks(CODE_TICKS, [str(code) for code in CODE_TICKS])
        axes.set_yticks(F0_TICKS, [f"{value:g}" for value in F0_TICKS])
        axes.minorticks_off()
        axes.set_xlabel("code")
        axes.set_title(MODE_WORDS[mode], fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("f0 at node b (MHz)")
    panels[0].legend(fontsize=8, loc="upper left", title="filter solid, model dashed", title_fontsize=8)
    figure.suptitle("f0 against the trim code at the corners")
    save(figure, path, caption(origin, record))


def draw_drift(data, path, record):
    curves, origin = data
    figure, panels = plt.subplots(1, 2, figsize=(WIDTH * 1.4, HEIGHT), dpi=DPI, sharey=True)
    for axes, sweep, label in zip(panels, ("temp", "vdd"), ("temperature (C), 3.3 V", "supply (V), 27 C")):
        for mode in MODES:
            points, filter, model = zip(*curves[(mode, sweep)])
            color = f"C{mode}"
            axes.plot(points, [value / 1e3 for value in filter], color=color, marker="o", label=MODE_WORDS[mode])
            axes.plot(points, [value / 1e3 for value in model], color=color, linestyle="--", linewidth=0.8)
        axes.set_xlabel(label)
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("f0 at code 64, node b (kHz)")
    panels[0].legend(fontsize=8, title="filter solid, model dashed", title_fontsize=8)
    figure.suptitle("f0 at a fixed code against temperature and supply, typical process")
    save(figure, path, caption(origin, record))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {SCRIPT}")
    parser.add_argument("--records", default=str(ROOT / "doc"), help="folder of model_codes.txt and drift.txt")
    parser.add_argument("--into", required=True, help="folder of the PNGs")
    arguments = parser.parse_args(argv)
    records, into = Path(arguments.records), Path(arguments.into)
    try:
        codes = read_model_codes(records / "model_codes.txt")
        drift = read_drift(records / "drift.txt")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw_f0_codes(codes, into / "f0_codes.png", "doc/model_codes.txt")
    draw_drift(drift, into / "drift.png", "doc/drift.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
