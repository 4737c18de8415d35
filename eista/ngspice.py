"""Running ngspice from a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .records import RecordError

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|^\s*meas\w*\s.*failed!", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TEMPERATURE = re.compile(r"^\s*Doing analysis at TEMP = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?) and TNOM = \S+\s*$")
TEMPERATURE_TOLERANCE = 1e-3
SUPPLY = re.compile(r"^\s*run_supply_v\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUPPLY_TOLERANCE = 1e-4

# control lines that print the supply node of the deck from an operating point, for check_supply
SUPPLY_PROBE = """\
op
let run_supply_v = v(vdd)
print run_supply_v
"""


class SimulationError(RuntimeError):
    """An ngspice run whose results can't be used."""


def environment():
    """The header, netlist and run folder that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def read_back(log, marker, pattern, what, wanted, tolerance, unit, name):
    """Every line of the log that holds marker reads within tolerance of wanted. A log without one, or with
    such a line that can't be read, fails."""
    readings = []
    for line in log.splitlines():
        if marker not in line:
            continue
        match = pattern.match(line)
        if not match:
            raise SimulationError(f"{name}: unreadable {what} line {line.strip()[:80]!r}")
        readings.append(float(match[1]))
    if not readings:
        raise SimulationError(f"{name}: the log gives no {what}")
    for reading in readings:
        if not abs(reading - wanted) <= tolerance:
            raise SimulationError(f"{name}: simulated at {reading:g} {unit} where {wanted:g} {unit} was asked for")
    return readings[0]


def check_temperature(log, wanted, name="ngspice"):
    """Every analysis in the log ran at wanted degrees C."""
    return read_back(log, "Doing analysis at TEMP", TEMPERATURE, "analysis temperature", wanted, TEMPERATURE_TOLERANCE,
                     "C", name)


def check_supply(log, wanted, name="ngspice"):
    """Every supply that SUPPLY_PROBE printed in the log is wanted volts."""
    return read_back(log, "run_supply_v", SUPPLY, "supply", wanted, SUPPLY_TOLERANCE, "V", name)


def run(deck, folder, name, minutes=10, temperature=None, supply=None):
    """Write the deck, run it in batch mode and return the figures it printed as {name: value}.

    With a temperature, the run fails unless every analysis ran at it, and with a supply, unless every
    reading of SUPPLY_PROBE gives it.
    """
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran longer than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        line = next((line.strip() for line in log.splitlines() if ERRORS.search(line)), f"exit code {done.returncode}")
        raise SimulationError(f"{name}: {line}")
    if temperature is not None:
        check_temperature(log, temperature, name)
    if supply is not None:
        check_supply(log, supply, name)
    figures = {}
    for line in log.splitlines():
        if match := FIGURE.match(line):
            figures[match[1].lower()] = float(match[2])
    return figures


def run_command(main, *errors):
    """Exit with the status of a command bench's main, or with 1 and the error where a run or record can't be used."""
    try:
        sys.exit(main())
    except (RecordError, SimulationError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
