import dataclasses
import math
import re

import numpy as np
import pytest

from eista import ngspice, one_trim_bench, supply_bench, trim, trim_bench
from eista.stepfit import unit_step

GAIN_LOW = 0.98
GAIN_F0 = 0.693


def law_f0(code, temperature, supply, refsel):
    """f0 of the stand-in filter: the trim law in code, and made-up drifts in temperature, supply and refsel."""
    return (1e6 * (code / 64) ** trim.ALPHA * (0.96 if refsel else 0.868) * (1 - 0.0025 * (temperature - 27))
            * (1 + 0.05 * (supply - 3.3) + 0.02 * (supply - 3.3) ** 2))


def nearest_code(temperature, supply, refsel):
    """The used code whose f0 lies nearest 1 MHz by the law, found by trying each."""
    errors = sorted((abs(math.log(law_f0(code, temperature, supply, refsel) / 1e6)), code) for code in range(14, 256))
    # the step fit reads f0 within 1e-5, so it can't flip the choice; a new ALPHA may need other drifts in law_f0
    assert errors[1][0] - errors[0][0] > 2e-4
    return errors[0][1]


@dataclasses.dataclass
class Run:
    name: str
    code: int
    temperature: float
    supply: float
    refsel: int
    search: bool
    checked_temperature: float
    checked_supply: float


class Simulator:
    """Stands in for ngspice.run. Each deck is read as ngspice would (the last .temp and .param win, the header
    where it is included), and its measures are answered from law_f0."""

    def __init__(self, header, search_offset=0):
        self.header = header
        self.search_offset = search_offset
        self.runs = []

    def settings(self, deck):
        temperature = supply = None
        refsel = 0
        lines = []
        for line in deck.splitlines():
            if line.strip() == f'.include "{self.header}"':
                lines += self.header.read_text().splitlines()
            else:
                lines.append(line)
        for line in lines:
            if match := re.match(r"^\.temp\s+(\S+)\s*$", line):
                temperature = float(match[1])
            for name, value in re.findall(r"(\w+)=(\S+)", line) if line.startswith(".param") else []:
                if name == "vdd":
                    supply = float(value)
                elif name == "refsel":
                    refsel = int(value)
        codes = re.findall(r"^alterparam code = (\d+)$", deck, re.M)
        return int(codes[-1]) if codes else trim.NOMINAL_CODE, temperature, supply, refsel

    def __call__(self, deck, folder, name, minutes=10, temperature=None, supply=None):
        code, run_temperature, run_supply, refsel = self.settings(deck)
        search = "benches/lib/search.inc" in deck
        self.runs.append(Run(name, code, run_temperature, run_supply, refsel, search, temperature, supply))

        # the read-back of the real run
        if temperature is not None and abs(run_temperature - temperature) > 1e-3:
            raise ngspice.SimulationError(f"{name}: simulated at {run_temperature:g} C where {temperature:g} C was asked for")
        if supply is not None and abs(run_supply - supply) > 1e-4:
            raise ngspice.SimulationError(f"{name}: simulated at {run_supply:g} V where {supply:g} V was asked for")
        assert ngspice.SUPPLY_PROBE in deck

        f0 = law_f0(code, run_temperature, run_supply, refsel)
        figures = {}
        for measure in re.findall(r"^meas ac (\w+) when phase=-90$", deck, re.M):
            figures[measure] = f0
        if "gain_f0" in deck:
            figures |= {"gain_low": GAIN_LOW, "gain_f0": GAIN_F0}
        if search:
            figures["search_code"] = float(nearest_code(run_temperature, run_supply, refsel) + self.search_offset)
        if "wrdata step_out.txt v(out)" in deck:
            # the fit reads FIT_TO_PHASE above the phase crossing
            time = np.linspace(0, 12e-6, 6001)
            value = 2.4 + 0.05 * unit_step(time - 1.005e-6, f0 * trim.FIT_TO_PHASE, 0.707)
            np.savetxt(folder / "step_out.txt", np.column_stack([time, value]))
        return figures


@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    """Runs a bench's main() as signoff would at one corner, with ngspice stood in for."""
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt eista_core vdd vss in b ib1 ib2\n.ends\n")

    def run(module, temperature=27.0, supply=3.3, header_lines=(), search_offset=0):
        header = tmp_path / "header.spice"
        header.write_text("\n".join(["* corner", f".temp {temperature:g}", f".param vdd={supply:g}", *header_lines]) + "\n")
        for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", tmp_path),
                            ("SIGNOFF_TEMP", f"{temperature:g}"), ("SIGNOFF_VDD", f"{supply:g}")):
            monkeypatch.setenv(name, str(value))
        simulator = Simulator(header, search_offset)
        monkeypatch.setattr(ngspice, "run", simulator)
        assert module.main() == 0
        printed = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            printed[name] = float(value)
        return simulator.runs, printed

    return run


# trim bench

@pytest.mark.parametrize("header_lines, refsel", [((), 0), ((".param refsel=1",), 1)])
@pytest.mark.parametrize("temperature, supply", [(27.0, 3.3), (-40.0, 3.6), (85.0, 3.0)])
def test_trim_bench_runs_at_the_corner(bench, temperature, supply, header_lines, refsel):
    runs, printed = bench(trim_bench, temperature, supply, header_lines)
    code = nearest_code(temperature, supply, refsel)
    assert [run.name for run in runs] == ["untrimmed", "trimmed"]
    assert [run.code for run in runs] == [trim.NOMINAL_CODE, code]
    assert all(run.temperature == temperature and run.supply == supply and run.refsel == refsel for run in runs)
    assert [run.search for run in runs] == [False, True]
    assert printed["trim_code"] == code
    assert printed["f0_untrimmed_hz"] == pytest.approx(law_f0(64, temperature, supply, refsel), rel=1e-5)
    assert printed["f0_fit_hz"] == pytest.approx(law_f0(64, temperature, supply, refsel) * trim.FIT_TO_PHASE, rel=1e-4)
    assert printed["f0_trimmed_hz"] == pytest.approx(law_f0(code, temperature, supply, refsel), rel=1e-5)
    assert printed["q"] == pytest.approx(GAIN_F0 / GAIN_LOW, rel=1e-4)
    assert printed["search_code"] == code
    assert printed["trim_code_error"] == 0


@pytest.mark.parametrize("offset", [2, -1])
def test_trim_code_error_is_against_the_searched_code(bench, offset):
    runs, printed = bench(trim_bench, search_offset=offset)
    assert printed["trim_code"] == nearest_code(27.0, 3.3, 0)
    assert printed["search_code"] == printed["trim_code"] + offset
    assert printed["trim_code_error"] == abs(offset)


# one-time trim bench

@pytest.mark.parametrize("temperature, supply", [(-40.0, 3.6), (85.0, 3.0), (27.0, 3.3)])
def test_one_trim_bench_trims_at_27c_and_measures_at_the_corner(bench, temperature, supply):
    runs, printed = bench(one_trim_bench, temperature, supply)
    code = nearest_code(27.0, supply, 1)
    assert [run.name for run in runs] == ["untrimmed_27c", "trimmed_27c", "one_trim"]
    assert [run.code for run in runs] == [trim.NOMINAL_CODE, code, code]
    assert [run.temperature for run in runs] == [27.0, 27.0, temperature]
    assert [run.checked_temperature for run in runs] == [27.0, 27.0, temperature]
    assert all(run.supply == supply and run.refsel == 1 and not run.search for run in runs)
    assert printed["trim_code"] == code
    assert printed["f0_untrimmed_27c_hz"] == pytest.approx(law_f0(64, 27.0, supply, 1), rel=1e-5)
    assert printed["f0_27c_hz"] == pytest.approx(law_f0(code, 27.0, supply, 1), rel=1e-5)
    assert printed["f0_one_trim_hz"] == pytest.approx(law_f0(code, temperature, supply, 1), rel=1e-5)
    assert printed["q_27c"] == printed["q_one_trim"] == pytest.approx(GAIN_F0 / GAIN_LOW, rel=1e-4)
    assert printed["one_trim_temp_c"] == temperature


def test_one_trim_bench_sets_refsel_over_the_header(bench):
    runs, _ = bench(one_trim_bench, -40.0, 3.6, [".param refsel=0"])
    assert [run.refsel for run in runs] == [1, 1, 1]


# supply bench

@pytest.mark.parametrize("temperature, supply", [(-40.0, 3.6), (-40.0, 3.0), (85.0, 3.0), (85.0, 3.6), (27.0, 3.0)])
def test_supply_bench_trims_at_27c_and_3v3(bench, temperature, supply):
    runs, printed = bench(supply_bench, temperature, supply, [".param refsel=0"])
    code = nearest_code(27.0, 3.3, 1)
    assert [run.name for run in runs] == ["untrimmed_27c_3v3", "supply_3v3", "supply_run"]
    assert [run.code for run in runs] == [trim.NOMINAL_CODE, code, code]
    assert [run.temperature for run in runs] == [27.0, temperature, temperature]
    assert [run.supply for run in runs] == [3.3, 3.3, supply]
    assert [run.checked_temperature for run in runs] == [27.0, temperature, temperature]
    assert [run.checked_supply for run in runs] == [3.3, 3.3, supply]
    assert all(run.refsel == 1 and not run.search for run in runs)
    assert printed["trim_code"] == code
    assert printed["f0_untrimmed_27c_3v3_hz"] == pytest.approx(law_f0(64, 27.0, 3.3, 1), rel=1e-5)
    assert printed["supply_v"] == supply
    assert printed["supply_temp_c"] == temperature


@pytest.mark.parametrize("supply", [3.0, 3.6])
def test_supply_bench_slope(bench, supply):
    runs, printed = bench(supply_bench, -40.0, supply)
    code = nearest_code(27.0, 3.3, 1)
    nominal = law_f0(code, -40.0, 3.3, 1)
    shifted = law_f0(code, -40.0, supply, 1)
    assert printed["f0_3v3_hz"] == pytest.approx(nominal, rel=1e-5)
    assert printed["f0_one_trim_supply_hz"] == pytest.approx(shifted, rel=1e-5)
    assert printed["f0_supply_pct_per_v"] == pytest.approx(100 * abs(shifted - nominal) / 0.3 / nominal, rel=1e-3)
    assert printed["q_3v3"] == printed["q_one_trim_supply"] == pytest.approx(GAIN_F0 / GAIN_LOW, rel=1e-4)


@pytest.mark.parametrize("nominal, shifted, supply, slope", [
    (1.0e6, 1.015e6, 3.6, 5.0),
    (1.0e6, 0.985e6, 3.0, 5.0),
    (1.015e6, 1.0e6, 3.6, 100 * 0.015 / 0.3 / 1.015),
    (1.0e6, 1.01e6, 3.2, 10.0),
    (1.0e6, 1.0e6, 3.0, 0.0),
])
def test_slope_of_known_values(nominal, shifted, supply, slope):
    assert supply_bench.slope_pct_per_v(nominal, shifted, supply) == pytest.approx(slope, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("supply", [3.3, 3.34, 3.27])
def test_supply_bench_refuses_a_run_at_the_trim_supply(bench, supply):
    with pytest.raises(ngspice.SimulationError, match="no slope"):
        bench(supply_bench, 27.0, supply)
    with pytest.raises(ngspice.SimulationError, match="no slope"):
        supply_bench.slope_pct_per_v(1e6, 1.01e6, supply)


@pytest.mark.parametrize("nominal, shifted", [(0.0, 1e6), (1e6, float("nan")), (-1e6, 1e6), (1e6, float("inf"))])
def test_slope_refuses_garbled_f0(nominal, shifted):
    with pytest.raises(ngspice.SimulationError, match="no slope"):
        supply_bench.slope_pct_per_v(nominal, shifted, 3.6)


@pytest.mark.parametrize("text", [None, "", "high", "nan", "3.6V"])
def test_supply_bench_refuses_a_missing_supply(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_VDD"):
        supply_bench.run_supply()


def test_supply_bench_refuses_a_netlist_without_the_core(bench_without_core, tmp_path):
    done = bench_without_core("eista.supply_bench")
    assert done.returncode == 1
    assert "does not define eista_core" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_deck_saves_and_probes_the_supply(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt eista_core vdd vss in b ib1 ib2\n.ends\n")
    text = trim_bench.deck(tmp_path / "header.spice", cells, "ac dec 10 1k 1meg")
    assert "v(vdd)" in re.search(r"^\.save .*$", text, re.M)[0].split()
    assert text.index(".control") < text.index(ngspice.SUPPLY_PROBE) < text.index("ac dec 10 1k 1meg")
