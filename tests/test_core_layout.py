import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "eista_core.tcl"
CONVEYOR = ROOT / "build" / "gds" / "eista_core" / "eista_cccii.mag"
UNIT_FAULT = ROOT / "tests" / "faults" / "c2_unit_on_a.patch"

LIVE_UNITS = {"a": 8, "b": 4}


def units_table(script):
    match = re.search(r"^set units \{\n(.*?)^\}", script, re.M | re.S)
    if not match:
        raise ValueError("the script has no units table")
    return [line.split() for line in match.group(1).splitlines() if line.strip()]


def array_faults(grid):
    """Ways in which a units table misses a common-centroid array inside a full dummy ring."""
    if not grid or any(len(row) != len(grid[0]) for row in grid):
        return ["the table is not rectangular"]
    faults = []
    unknown = {letter for row in grid for letter in row} - {"a", "b", "d"}
    if unknown:
        faults.append(f"unknown units {sorted(unknown)}")
    centre = (Fraction(len(grid) - 1, 2), Fraction(len(grid[0]) - 1, 2))
    for net, count in LIVE_UNITS.items():
        places = [(i, j) for i, row in enumerate(grid) for j, letter in enumerate(row) if letter == net]
        if len(places) != count:
            faults.append(f"{len(places)} units on {net}, not {count}")
        if not places:
            continue
        centroid = (Fraction(sum(i for i, _ in places), len(places)), Fraction(sum(j for _, j in places), len(places)))
        if centroid != centre:
            faults.append(f"the units of {net} centre on row {float(centroid[0])}, column {float(centroid[1])}, "
                          f"not on the array's {float(centre[0])}, {float(centre[1])}")
        for i, j in places:
            if not (0 < i < len(grid) - 1 and 0 < j < len(grid[0]) - 1):
                faults.append(f"the unit of {net} in row {i}, column {j} lacks a neighbour")
    return faults


def conveyor_rows(script):
    """Name, cell, dummy cell and roles of each matched row that the script places."""
    rows = re.findall(r"^\s*cccii_row (\w+) (\w+) (\w+) \{([^}]*)\}", script, re.M)
    return [(name, cell, dummy, roles.split()) for name, cell, dummy, roles in rows]


def placements(mag):
    """(cell, x, y, mirrored) of every instance in a Magic cell."""
    found = []
    cell = None
    for line in mag.splitlines():
        words = line.split()
        if words[:1] == ["use"]:
            cell = words[1]
        elif words[:1] == ["transform"] and cell:
            a, b, x, d, e, y = (int(word) for word in words[1:7])
            if b or d or e != 1 or abs(a) != 1:
                raise ValueError(f"{cell} is placed with transform {' '.join(words[1:])}, neither plain nor mirrored")
            found.append((cell, x, y, a == -1))
            cell = None
    return found


def row_faults(roles, placed):
    """Ways in which a row, placed as (dummy, mirrored) from the left, misses a mirrored common-centroid row.

    A row with an even count holds the halves of split devices, so its roles must mirror as well.
    """
    if len(placed) != len(roles):
        return [f"{len(placed)} devices placed for {len(roles)} roles"]
    faults = [f"place {i} holds {'a dummy' if dummy else 'a device'} for role {role}"
              for i, (role, (dummy, _)) in enumerate(zip(roles, placed)) if dummy != (role == "dum")]
    count = len(roles)
    for i in range(count // 2):
        mirror = count - 1 - i
        if placed[i][1] == placed[mirror][1]:
            faults.append(f"places {i} and {mirror} face the same way")
        if count % 2 == 0 and roles[i] != roles[mirror]:
            faults.append(f"places {i} and {mirror} hold {roles[i]} and {roles[mirror]}")
    return faults


def drawn_row(instances, cell, dummy):
    mine = [instance for instance in instances if instance[0] in (cell, dummy)]
    if len({y for _, _, y, _ in mine}) != 1:
        raise ValueError(f"{cell} is placed at {len({y for _, _, y, _ in mine})} heights, not in one row")
    return [(name == dummy, mirrored) for name, _, _, mirrored in sorted(mine, key=lambda instance: instance[1])]


# capacitor array

def test_capacitor_array_of_the_script():
    assert array_faults(units_table(SCRIPT.read_text())) == []


def test_array_without_a_ring_is_refused():
    grid = [row.split() for row in ["d a a d", "a b b a", "a b b a", "d a a d"]]
    faults = array_faults(grid)
    assert len(faults) == 8
    assert all(fault.startswith("the unit of a ") and fault.endswith("lacks a neighbour") for fault in faults)


def test_array_off_centre_is_refused():
    grid = [row.split() for row in ["d d d d d", "d b a a d", "d b a a d", "d b a a d", "d b a a d", "d d d d d"]]
    faults = array_faults(grid)
    assert len(faults) == 2
    assert "the units of b centre on row 2.5, column 1.0, not on the array's 2.5, 2.0" in faults
    assert "the units of a centre on row 2.5, column 2.5, not on the array's 2.5, 2.0" in faults


def test_array_with_a_unit_moved_between_nets_is_refused(tmp_path):
    for part in ["layout/eista_core.tcl", "tests/faults/c2_unit_on_a.patch"]:
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    with open(UNIT_FAULT) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    faults = array_faults(units_table((tmp_path / "layout/eista_core.tcl").read_text()))
    assert "9 units on a, not 8" in faults
    assert "3 units on b, not 4" in faults


@pytest.mark.parametrize("rows, fault", [(["d d d", "d a", "d d d"], "the table is not rectangular"),
                                         ([], "the table is not rectangular"),
                                         (["d d d", "d c d", "d d d"], "unknown units ['c']")])
def test_garbled_array_is_refused(rows, fault):
    assert fault in array_faults([row.split() for row in rows])


def test_script_without_units_table():
    with pytest.raises(ValueError, match="no units table"):
        units_table("set units {d a b a d}\n")


# conveyor rows

def test_conveyor_rows_as_drawn():
    assert CONVEYOR.is_file(), f"{CONVEYOR} is missing, run make layout first"
    instances = placements(CONVEYOR.read_text())
    rows = conveyor_rows(SCRIPT.read_text())
    assert rows, "no cccii_row call found in the script"
    faults = {name: row_faults(roles, drawn_row(instances, cell, dummy)) for name, cell, dummy, roles in rows}
    assert faults == {name: [] for name, _, _, _ in rows}


def flips(count, rule):
    return [rule(i, count) for i in range(count)]


SPLIT = "dum y x z z x y dum".split()


def placed(roles, mirrored):
    return [(role == "dum", flip) for role, flip in zip(roles, mirrored)]


def test_mirrored_rows_pass():
    assert row_faults(SPLIT, placed(SPLIT, flips(8, lambda i, count: 2 * i >= count))) == []
    single = "dum l2 l1 l3 dum".split()
    assert row_faults(single, placed(single, flips(5, lambda i, count: 2 * i >= count))) == []


def test_unmirrored_middle_is_refused():
    mirrored = flips(8, lambda i, count: 2 * i >= count + 1)
    assert row_faults(SPLIT, placed(SPLIT, mirrored)) == ["places 3 and 4 face the same way"]


def test_row_faults_in_placing_are_refused():
    mirrored = flips(8, lambda i, count: 2 * i >= count)
    swapped = "dum y x z z y x dum".split()
    assert row_faults(swapped, placed(swapped, mirrored)) == ["places 1 and 6 hold y and x", "places 2 and 5 hold x and y"]
    no_dummy = [(False, flip) for flip in mirrored]
    assert row_faults(SPLIT, no_dummy) == ["place 0 holds a device for role dum", "place 7 holds a device for role dum"]
    assert row_faults(SPLIT, placed(SPLIT, mirrored)[:-1]) == ["7 devices placed for 8 roles"]


MAG = """\
use cccii_npair_dummy  cccii_npair_dummy_1
timestamp 1
transform -1 0 900 0 1 50
box -1 -1 1 1
use cccii_npair  cccii_npair_0
timestamp 1
transform 1 0 300 0 1 50
box -1 -1 1 1
use cccii_npair_dummy  cccii_npair_dummy_0
timestamp 1
transform 1 0 100 0 1 50
box -1 -1 1 1
use cccii_npair  cccii_npair_1
timestamp 1
transform -1 0 600 0 1 50
box -1 -1 1 1
"""


def test_placements_read_from_magic():
    instances = placements(MAG)
    assert instances[0] == ("cccii_npair_dummy", 900, 50, True)
    assert drawn_row(instances, "cccii_npair", "cccii_npair_dummy") == [(True, False), (False, False), (False, True),
                                                                          (True, True)]


def test_rotated_or_scattered_placements_are_refused():
    with pytest.raises(ValueError, match="neither plain nor mirrored"):
        placements(MAG.replace("transform 1 0 300 0 1 50", "transform 0 1 300 -1 0 50"))
    with pytest.raises(ValueError, match="at 2 heights"):
        drawn_row(placements(MAG.replace("transform 1 0 300 0 1 50", "transform 1 0 300 0 1 80")), "cccii_npair",
                  "cccii_npair_dummy")
