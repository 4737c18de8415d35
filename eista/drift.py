"""Rows of doc/drift.txt from what signoff sim printed: python3 -m eista.drift ...

Every expected point gets a row, and a point whose run failed says why. The exit status is 1 when a row failed.
"""

import argparse
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<points>(?: \w+=[^\s:]+)*): (?P<body>.*)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.I)

# the model bench's filter run and the ac bench take the same crossing on the same grid
SAME_F0_PCT = 0.05


def read_runs(path, bench):
    """{points: figures, or the reason the run gave none} of each run of bench in a signoff sim log."""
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
        pairs = [FIGURE.match(part.strip()) for part in match["body"].split(",")]
        runs[points] = {pair[1]: float(pair[2]) for pair in pairs} if all(pairs) else match["body"]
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

    def text(self):
        start = f"refsel={self.mode} {self.sweep} {self.temp_c:g} {self.vdd_v:.1f}"
        if self.errors:
            return f"{start} failed: {'; '.join(self.errors)}"
        model = f"{self.model[0]:.5g} {self.model[1]:.4f}" if self.model else "- -"
        return f"{start} {self.f0_hz:.5g} {self.change_pct:+.2f} {model}"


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
                # the model is fed from the pin alone, so it stands beside refsel low only
                if mode == 0:
                    found = look_up(model_runs[sweep], "model", ["f0_model_hz", "f0_error_pct", "f0_sim_hz"], **{sweep: value})
                    if isinstance(found, str):
                        row.errors.append(found)
                    else:
                        row.model = found[:2]
                        if row.f0_hz is not None and abs(found[2] / row.f0_hz - 1) * 100 > SAME_F0_PCT:
                            row.errors.append(f"the model bench's filter gives {found[2]:.5g} Hz against {row.f0_hz:.5g} Hz "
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


def summary(rows, mode):
    own = [row for row in rows if row.mode == mode]
    failed = sum(1 for row in own if row.errors)
    if failed:
        return f"# largest change, refsel={mode}: none, {failed} rows failed"
    parts = []
    for sweep, unit, words in (("temp", "C", "over temperature"), ("vdd", "V", "over supply")):
        largest = max((row for row in own if row.sweep == sweep), key=lambda row: abs(row.change_pct))
        value = f"{largest.point:g}" if sweep == "temp" else f"{largest.point:.1f}"
        parts.append(f"{largest.change_pct:+.2f}% at {value} {unit} {words}")
    return f"# largest change, refsel={mode}: {', '.join(parts)}"


def numbers(text):
    return [float(word) for word in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eista.drift")
    parser.add_argument("--ac-temp", required=True, help="signoff sim log of bench ac over refsel and temp")
    parser.add_argument("--ac-vdd", required=True, help="signoff sim log of bench ac over refsel and vdd")
    parser.add_argument("--model-temp", required=True, help="signoff sim log of bench model over temp")
    parser.add_argument("--model-vdd", required=True, help="signoff sim log of bench model over vdd")
    parser.add_argument("--modes", type=lambda text: [int(value) for value in numbers(text)], default=[0, 1])
    parser.add_argument("--temps", type=numbers, required=True)
    parser.add_argument("--supplies", type=numbers, required=True)
    parser.add_argument("--nominal-temp", type=float, default=27.0)
    parser.add_argument("--nominal-vdd", type=float, default=3.3)
    arguments = parser.parse_args(argv)

    ac_runs = {"temp": read_runs(arguments.ac_temp, "ac"), "vdd": read_runs(arguments.ac_vdd, "ac")}
    model_runs = {"temp": read_runs(arguments.model_temp, "model"), "vdd": read_runs(arguments.model_vdd, "model")}
    rows = drift_rows(ac_runs, model_runs, arguments.modes, arguments.temps, arguments.supplies,
                      arguments.nominal_temp, arguments.nominal_vdd)
    for mode in arguments.modes:
        print(summary(rows, mode))
    print("# mode sweep temp_c vdd_v f0_hz change_pct f0_model_hz f0_error_pct")
    for row in rows:
        print(row.text())
    return 1 if any(row.errors for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
