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


SUPPLY_READING = "run_supply_v = {}"


@pytest.mark.parametrize("reading, wanted", [("3.3000000000e+00", 3.3), ("3.600000e+00", 3.6), ("3", 3.0)])
def test_supply_read_back(reading, wanted):
    log = f"{ANALYSIS.format('27.000000')}\n{SUPPLY_READING.format(reading)}\nf0 = 1e6\n"
    assert ngspice.check_supply(log, wanted) == wanted


@pytest.mark.parametrize("readings, wanted", [
    (["3.6"], 3.3),
    (["3.3"], 3.6),
    (["3.3", "3.0"], 3.3),
    (["3.0", "3.3"], 3.3),
    (["3.3005"], 3.3),
    (["-3.3"], 3.3),
])
def test_wrong_supply_is_an_error(readings, wanted):
    log = "\n".join(SUPPLY_READING.format(reading) for reading in readings)
    with pytest.raises(ngspice.SimulationError, match="where"):
        ngspice.check_supply(log, wanted)


def test_missing_supply_is_an_error():
    with pytest.raises(ngspice.SimulationError, match="no supply"):
        ngspice.check_supply(f"{ANALYSIS.format('27.000000')}\nf0 = 1e6\n", 3.3)


@pytest.mark.parametrize("line", [SUPPLY_READING.format("3.3x"), SUPPLY_READING.format(""), "run_supply_v",
                                  "Error: no such vector run_supply_v", SUPPLY_READING.format("nan")])
def test_garbled_supply_is_an_error(line):
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        ngspice.check_supply(f"{SUPPLY_READING.format('3.3')}\n{line}\n", 3.3)


SUPPLY_DECK = """* supply
.param vdd=3.3
vdd vdd 0 {{vdd}}
r1 vdd middle 1k
r2 middle 0 2k
.save v(middle) v(vdd)
{setting}
.control
{probe}op
let ratio = v(middle) / v(vdd)
print ratio
.endc
.end
"""


@pytest.mark.parametrize("setting, supply", [("", 3.3), (".param vdd=3.6", 3.6), (".param vdd=3.0", 3.0)])
def test_run_checks_the_supply_of_the_simulation(tmp_path, setting, supply):
    deck = SUPPLY_DECK.format(setting=setting, probe=ngspice.SUPPLY_PROBE)
    assert ngspice.run(deck, tmp_path, "supply", supply=supply)["ratio"] == pytest.approx(2 / 3, rel=1e-6)
    other = 3.3 if supply != 3.3 else 3.6
    with pytest.raises(ngspice.SimulationError, match="where"):
        ngspice.run(deck, tmp_path, "supply", supply=other)


def test_run_without_the_probe_fails_its_supply_check(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no supply"):
        ngspice.run(SUPPLY_DECK.format(setting="", probe=""), tmp_path, "supply", supply=3.3)
