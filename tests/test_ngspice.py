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
