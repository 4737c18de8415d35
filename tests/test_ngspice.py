import pytest

from eista import ngspice

DIVIDER = """* divider
v1 top 0 3
r1 top middle 1k
r2 middle 0 2k
.control
op
let ratio = v(middle) / v(top)
print ratio
{extra}
.endc
.end
"""


def test_figures_of_a_known_circuit(tmp_path):
    figures = ngspice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert figures["ratio"] == pytest.approx(2 / 3, rel=1e-6)
    assert (tmp_path / "divider.log").is_file()


def test_failed_measure_is_an_error(tmp_path):
    extra = "dc v1 0 3 1\nmeas dc crossing when v(middle)=5"
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.run(DIVIDER.format(extra=extra), tmp_path, "divider")


def test_broken_deck_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DIVIDER.format(extra="").replace("r2 middle 0 2k", ".include missing.inc"), tmp_path, "divider")


def test_environment_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.environment()


ANALYSIS = "Doing analysis at TEMP = {} and TNOM = 27.000000"


@pytest.mark.parametrize("reading, wanted", [("27.000000", 27.0), ("-40.000000", -40.0), ("85.000000", 85.0)])
def test_temperature_read_back(reading, wanted):
    log = f"Circuit: * eista\n\n{ANALYSIS.format(reading)}\n\nf0 = 1e6\n{ANALYSIS.format(reading)}\n"
    assert ngspice.check_temperature(log, wanted) == wanted


@pytest.mark.parametrize("readings, wanted", [
    (["85.000000"], 27.0),
    (["-40.000000"], 40.0),
    (["27.000000", "-40.000000"], 27.0),
    (["-40.000000", "27.000000"], 27.0),
    (["27.010000"], 27.0),
])
def test_wrong_temperature_is_an_error(readings, wanted):
    log = "\n".join(ANALYSIS.format(reading) for reading in readings)
    with pytest.raises(ngspice.SimulationError, match="where"):
        ngspice.check_temperature(log, wanted)


def test_missing_temperature_is_an_error():
    with pytest.raises(ngspice.SimulationError, match="no analysis temperature"):
        ngspice.check_temperature("Circuit: * eista\nf0 = 1e6\n", 27.0)


@pytest.mark.parametrize("line", [
    ANALYSIS.format("2x.000000"),
    ANALYSIS.format("nan"),
    ANALYSIS.format(""),
    "Doing analysis at TEMP = 27.0",
    "Doing analysis at TEMP",
])
def test_garbled_temperature_is_an_error(line):
    log = f"{ANALYSIS.format('27.000000')}\n{line}\n"
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        ngspice.check_temperature(log, 27.0)


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_run_checks_the_temperature_of_the_simulation(tmp_path, temperature):
    deck = DIVIDER.format(extra="").replace("v1 top 0 3", f".temp {temperature:g}\nv1 top 0 3")
    assert ngspice.run(deck, tmp_path, "divider", temperature=temperature)["ratio"] == pytest.approx(2 / 3, rel=1e-6)
    with pytest.raises(ngspice.SimulationError, match="where"):
        ngspice.run(deck, tmp_path, "divider", temperature=27.0)
