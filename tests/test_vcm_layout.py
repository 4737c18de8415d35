import re
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "eista_vcm.tcl"
SCHEMATIC = ROOT / "cells" / "eista_vcm.sch"

UPPER = {"R1", "R2", "R3", "R4"}
LOWER = {"R5", "R6", "R7", "R8"}


def columns_table(script):
    match = re.search(r"^set columns \{\n(.*?)^\}", script, re.M | re.S)
    if not match:
        raise ValueError("the script has no columns table")
    columns = []
    for line in match.group(1).splitlines():
        found = re.fullmatch(r"\s*(\w+) \{([^}]*)\}\s*", line)
        if not found:
            raise ValueError(f"unreadable column: {line!r}")
        columns.append((found.group(1), tuple(found.group(2).split())))
    return columns


def schematic_heads(text):
    """Top and bottom net of each rppd section, from its symbol pins 30 units above and below."""
    labels = {(int(x), int(y)): name
              for x, y, name in re.findall(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) .*?lab=(\w+)", text, re.M)}
    heads = {}
    for x, y, name in re.findall(r"^C \{sg13g2_pr/rppd\.sym\} (-?\d+) (-?\d+) \d+ \d+ \{name=(\w+)", text, re.M):
        x, y = int(x), int(y)
        heads[name] = (labels[(x, y - 30)], labels[(x, y + 30)])
    return heads


def array_faults(columns, heads):
    """Ways in which the resistor columns miss an interleaved string with dummies at the ends."""
    faults = []
    names = [name for name, _ in columns]
    if not names or names[0] != "dummy" or names[-1] != "dummy":
        faults.append("the array does not end in a dummy on each side")
    if "dummy" in names[1:-1]:
        faults.append("a dummy sits inside the array")
    live = [name for name in names if name != "dummy"]
    if sorted(live) != sorted(heads):
        faults.append(f"the array holds {sorted(live)}, the schematic {sorted(heads)}")
    centre = Fraction(len(columns) - 1, 2)
    for half, members in (("upper", UPPER), ("lower", LOWER)):
        places = [i for i, name in enumerate(names) if name in members]
        if len(places) != len(members):
            faults.append(f"{len(places)} sections of the {half} half, not {len(members)}")
            continue
        centroid = Fraction(sum(places), len(places))
        if centroid != centre:
            faults.append(f"the {half} half centres on column {float(centroid)}, not {float(centre)}")
    for name, nets in columns:
        if name != "dummy" and name in heads and nets != heads[name]:
            faults.append(f"{name} takes {nets} at its heads, the schematic {heads[name]}")
        if name == "dummy" and nets:
            faults.append(f"a dummy takes nets {nets}")
    return faults


def test_drawn_array_is_interleaved_about_its_centre():
    heads = schematic_heads(SCHEMATIC.read_text())
    assert len(heads) == 8
    assert array_faults(columns_table(SCRIPT.read_text()), heads) == []


def test_schematic_heads_form_the_string():
    heads = schematic_heads(SCHEMATIC.read_text())
    assert heads["R1"] == ("string", "top1")
    assert heads["R4"] == ("top3", "vcm")
    assert heads["R5"] == ("vcm", "bottom1")
    assert heads["R8"] == ("bottom3", "bottom4")


HEADS = {
    "R1": ("string", "top1"), "R2": ("top1", "top2"), "R3": ("top2", "top3"), "R4": ("top3", "vcm"),
    "R5": ("vcm", "bottom1"), "R6": ("bottom1", "bottom2"), "R7": ("bottom2", "bottom3"), "R8": ("bottom3", "bottom4"),
}


def table(order):
    return [("dummy", ())] + [(name, HEADS[name]) for name in order] + [("dummy", ())]


def test_common_centroid_order_passes():
    assert array_faults(table(["R4", "R5", "R3", "R6", "R7", "R2", "R8", "R1"]), HEADS) == []


def test_halves_side_by_side_fail():
    faults = array_faults(table(["R1", "R2", "R3", "R4", "R5", "R6", "R7", "R8"]), HEADS)
    assert any("upper half centres on column 2.5" in fault for fault in faults)
    assert any("lower half centres on column 6.5" in fault for fault in faults)


def test_two_neighbours_swapped_fail():
    faults = array_faults(table(["R5", "R4", "R3", "R6", "R7", "R2", "R8", "R1"]), HEADS)
    assert any("upper half centres on column 4.75" in fault for fault in faults)


def test_section_turned_round_fails():
    columns = table(["R4", "R5", "R3", "R6", "R7", "R2", "R8", "R1"])
    columns[6] = ("R2", ("top2", "top1"))
    assert array_faults(columns, HEADS) == ["R2 takes ('top2', 'top1') at its heads, the schematic ('top1', 'top2')"]


def test_missing_dummy_fails():
    columns = table(["R4", "R5", "R3", "R6", "R7", "R2", "R8", "R1"])[:-1]
    assert "the array does not end in a dummy on each side" in array_faults(columns, HEADS)


def test_garbled_table_is_refused():
    with pytest.raises(ValueError):
        columns_table("set columns {\n  dummy {}\n  R4 top3 vcm\n}\n")
    with pytest.raises(ValueError):
        columns_table("set units {\n}\n")
