"""Rows of doc/drift.txt from what signoff sim ran: python3 -m eista.drift ...

Each sweep is one signoff sim with --out FOLDER and its output in FOLDER.log. The figures are read from each
run's own log, and the output names the runs that failed. Every expected point gets a row, and a point whose
run failed says why. The exit status is 1 when a row failed.
"""

import argparse
import re
import sys
from pathlib import Path

from .ngspice import FIGURE as LOG_FIGURE

RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<points>(?: \w+=[^\s:]+)*): (?P<body>.*)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.I)
# signoff shortens a long line of figures
MORE = re.compile(r" and \d+ more$")
POINT = re.compile(r"_(refsel|temp|vdd)_([-+]?\d+(?:\.\d*)?)")

# the model bench's filter run and the ac bench take the same crossing on the same grid
SAME_F0_PCT = 0.05
TARGET_HZ = 1e6
MODEL_FIGURES = ["f0_model_hz", "f0_error_pct", "f0_sim_hz", "trim_code_model", "f0_one_trim_model_hz",
                 "f0_one_trim_sim_hz"]


def read_output(path, bench):
    """{points: figures, or the reason the run gave none} of each run of bench in a signoff sim output."""
    path = Path(path)
    if not path.is_file():
        return {}
    runs = {}
    for line in path.read_text().splitlines():
        match = RUN.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        try:
            points = frozenset((name, float(value)) for name, value in
                               (word.split("=", 1) for word in match["points"].split()))
        except ValueError:
            continue
        pairs = [FIGURE.match(part.strip()) for part in MORE.sub("", match["body"]).split(",")]
        runs[points] = {pair[1]: float(pair[2]) for pair in pairs} if all(pairs) else match["body"]
    return runs


def read_runs(folder, bench):
    """The runs of bench under a signoff sim --out folder, each with every figure of its own log.

    A run that the output FOLDER.log gives as failed keeps that reason, whatever its log holds.
    """
    folder = Path(folder)
    runs = {}
    base = folder / "spec" / bench
    for run in sorted(base.iterdir()) if base.is_dir() else []:
        points = frozenset((name, float(value)) for name, value in POINT.findall(run.name))
        log = next((run / name for name in ("command.log", "run.log") if (run / name).is_file()), None)
        if log is None:
            runs[points] = f"no log in {run}"
            continue
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            if match := LOG_FIGURE.match(line):
                figures[match[1].lower()] = float(match[2])
        runs[points] = figures or f"no figure in {log}"
    for points, body in read_output(folder.with_name(folder.name + ".log"), bench).items():
        if isinstance(body, str):
            runs[points] = body
    return runs


def look_up(runs, bench, figures, **points):
    """The figures of one run, or the reason they are missing."""
    key = frozenset((name, float(value)) for name, value in points.items())
    found = runs.get(key)
    where = " ".join(f"{name}={value:g}" for name, value in points.items())
    if found is None:
        return f"{bench}: no run at {where}"
    if isinstance(found, str):
        return f"{bench} at {where}: {found}"
    missing = [name for name in figures if name not in found]
    if missing:
        return f"{bench} at {where}: no {', '.join(missing)}"
    return [found[name] for name in figures]


class Row:
    def __init__(self, mode, sweep, temp_c, vdd_v):
        self.mode, self.sweep, self.temp_c, self.vdd_v = mode, sweep, temp_c, vdd_v
        self.f0_hz = self.change_pct = None
        self.model = None
        self.errors = []

    @property
    def point(self):
        return self.temp_c if self.sweep == "temp" else self.vdd_v

    @property
    def one_trim_pct(self):
        """f0 after the model's one trim, from the model and from the filter, in % from 1 MHz."""
        return tuple((self.model[name] / TARGET_HZ - 1) * 100 for name in ("f0_one_trim_model_hz", "f0_one_trim_sim_hz"))

    def text(self):
        start = f"refsel={self.mode} {self.sweep} {self.temp_c:g} {self.vdd_v:.1f}"
        if self.errors:
            return f"{start} failed: {'; '.join(self.errors)}"
        model, filter = self.one_trim_pct
        return (f"{start} {self.f0_hz:.5g} {self.change_pct:+.2f} {self.model['f0_model_hz']:.5g} "
                f"{self.model['f0_error_pct']:.4f} {self.model['trim_code_model']:.0f} {model:+.2f} {filter:+.2f}")


def drift_rows(ac_runs, model_runs, modes, temps, supplies, nominal_temp, nominal_vdd):
    rows = []
    for mode in modes:
        for sweep, values, nominal in (("temp", temps, nominal_temp), ("vdd", supplies, nominal_vdd)):
            sweep_rows = []
            for value in values:
                temp_c, vdd_v = (value, nominal_vdd) if sweep == "temp" else (nominal_temp, value)
                row = Row(mode, sweep, temp_c, vdd_v)
                found = look_up(ac_runs[sweep], "ac", ["f0_hz"], refsel=mode, **{sweep: value})
                if isinstance(found, str):
                    row.errors.append(found)
                else:
                    row.f0_hz = found[0]
                found = look_up(model_runs[sweep], "model", MODEL_FIGURES, refsel=mode, **{sweep: value})
                if isinstance(found, str):
                    row.errors.append(found)
                else:
                    row.model = dict(zip(MODEL_FIGURES, found))
                    f0_sim = row.model["f0_sim_hz"]
                    if row.f0_hz is not None and abs(f0_sim / row.f0_hz - 1) * 100 > SAME_F0_PCT:
                        row.errors.append(f"the model bench's filter gives {f0_sim:.5g} Hz against {row.f0_hz:.5g} Hz "
                                          f"from the ac bench")
                sweep_rows.append(row)

            reference = next((row for row in sweep_rows if row.point == nominal), None)
            for row in sweep_rows:
                if reference is None or reference.f0_hz is None:
                    row.errors.append(f"no f0 at {nominal:g} to compare with")
                elif row.f0_hz is not None:
                    row.change_pct = (row.f0_hz / reference.f0_hz - 1) * 100
            rows += sweep_rows
    return rows


def place(row):
    return f"{row.point:g} C" if row.sweep == "temp" else f"{row.point:.1f} V"


def summary(rows, mode):
    own = [row for row in rows if row.mode == mode]
    failed = sum(1 for row in own if row.errors)
    if failed:
        return [f"# refsel={mode}: none, {failed} rows failed"]
    parts = []
    for sweep, words in (("temp", "over temperature"), ("vdd", "over supply")):
        largest = max((row for row in own if row.sweep == sweep), key=lambda row: abs(row.change_pct))
        parts.append(f"{largest.change_pct:+.2f}% at {place(largest)} {words}")
    worst = max(own, key=lambda row: row.model["f0_error_pct"])
    apart = max(own, key=lambda row: abs(row.one_trim_pct[0] - row.one_trim_pct[1]))
    model, filter = apart.one_trim_pct
    return [f"# refsel={mode}: largest change at code 64 {', '.join(parts)}",
            f"# refsel={mode}: largest model error at code 64 {worst.model['f0_error_pct']:.2f}% at {place(worst)}; "
            f"after one trim the model and the filter lie furthest apart at {place(apart)} ({model:+.2f}% against {filter:+.2f}%)"]


def numbers(text):
    return [float(word) for word in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eista.drift")
    parser.add_argument("--ac-temp", required=True, help="--out folder of bench ac over refsel and temp")
    parser.add_argument("--ac-vdd", required=True, help="--out folder of bench ac over refsel and vdd")
    parser.add_argument("--model-temp", required=True, help="--out folder of the model bench over refsel and temp")
    parser.add_argument("--model-vdd", required=True, help="--out folder of the model bench over refsel and vdd")
    parser.add_argument("--model-bench", default="model_drift", help="name of the model bench")
    parser.add_argument("--modes", type=lambda text: [int(value) for value in numbers(text)], default=[0, 1])
    parser.add_argument("--temps", type=numbers, required=True)
    parser.add_argument("--supplies", type=numbers, required=True)
    parser.add_argument("--nominal-temp", type=float, default=27.0)
    parser.add_argument("--nominal-vdd", type=float, default=3.3)
    arguments = parser.parse_args(argv)

    ac_runs = {"temp": read_runs(arguments.ac_temp, "ac"), "vdd": read_runs(arguments.ac_vdd, "ac")}
    model_runs = {sweep: read_runs(folder, arguments.model_bench)
                  for sweep, folder in (("temp", arguments.model_temp), ("vdd", arguments.model_vdd))}
    rows = drift_rows(ac_runs, model_runs, arguments.modes, arguments.temps, arguments.supplies,
                      arguments.nominal_temp, arguments.nominal_vdd)
    for mode in arguments.modes:
        print("\n".join(summary(rows, mode)))
    print("# mode sweep temp_c vdd_v f0_hz change_pct f0_model_hz f0_error_pct trim_code_model one_trim_model_pct one_trim_sim_pct")
    for row in rows:
        print(row.text())
    return 1 if any(row.errors for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
