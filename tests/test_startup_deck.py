import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.startswith(".param "):
            for name, number in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value(number)
    return params


def startup_limit_us():
    rows = tomllib.loads((ROOT / "signoff" / "eista.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "startup")
    assert row["figure"] == "startup.settle_us" and row["unit"] == "us"
    return row["max"]


def windows(text):
    """Each settling window of the deck as (name, start, end), from the names in its control lines."""
    params = deck_params(text)
    starts = re.search(r"^compose starts values (.+)$", text, re.M)[1].split()
    ends = re.search(r"^compose ends values (.+)$", text, re.M)[1].split()
    names = re.search(r"^foreach name (.+)$", text, re.M)[1].split()
    assert len(starts) == len(ends) == len(names)
    return [(name, params[start.removeprefix("$&")], params[end.removeprefix("$&")])
            for name, start, end in zip(names, starts, ends)]


def test_spice_numbers():
    assert value("55u") == pytest.approx(55e-6)
    assert value("10n") == pytest.approx(10e-9)
    assert value("5m") == pytest.approx(5e-3)
    assert value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        value("5x")


def test_every_window_is_longer_than_twice_the_limit():
    # a reference that never starts prints its whole window, which must fail the row
    text = DECK.read_text()
    limit = startup_limit_us() * 1e-6
    found = windows(text)
    assert [name for name, _, _ in found] == ["powerup", "wakeup"]
    for name, start, end in found:
        assert end - start > 2 * limit, f"{name} window of {(end - start) * 1e6:g} us"


def test_windows_follow_the_ramp_and_the_pd_pulse():
    text = DECK.read_text()
    params = deck_params(text)
    (_, powerup_start, powerup_end), (_, wakeup_start, wakeup_end) = windows(text)
    assert powerup_start == params["ramp"]
    assert re.search(r"pwl\(0 0 \{ramp\} \{vdd\}\)", text)
    # the power-up window ends where pd rises, and the wake-up window runs from pd falling to the end of the run
    assert re.search(r"pwl\(0 0 \{pd_rise\} 0 \{pd_rise\+edge\} \{vdd\} \{pd_fall\} \{vdd\} \{pd_fall\+edge\} 0\)", text)
    assert (powerup_end, wakeup_start, wakeup_end) == (params["pd_rise"], params["pd_fall"], params["stop"])
    # the run goes on past the end of the last window
    run_end = re.search(r"^let run_end = stop \+ (\S+)$", text, re.M)
    assert 0 < value(run_end[1]) <= 1e-6
    assert re.search(r"^tran \S+ \$&run_end ", text, re.M)


def test_the_band_is_5_mv():
    text = DECK.read_text()
    bands = re.findall(r"(?:last >=|peak >=|deviation=)\s*(\S+)", text)
    assert len(bands) == 3
    assert [value(band) for band in bands] == pytest.approx([5e-3] * 3)
