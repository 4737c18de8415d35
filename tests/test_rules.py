import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

# an N+ area beside its tie and one Metal1 line, far from the shapes under test
BASE = [(ACTIV, (-200, -200, -198, -199)), (ACTIV, (-197, -200, -196, -199)),
        (PSD, (-197.5, -200.5, -195.5, -198.5)), (METAL1, (-200, -190, -199.8, -185))]


def write(tmp_path, shapes, base=True, name="core.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, shape in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*shape) if isinstance(shape, tuple) else shape)
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(capsys, path, *options):
    code = check_rules.main([path, *options])
    return code, capsys.readouterr().out


def figure(output, rule, word):
    line = next(line for line in output.splitlines() if line.startswith(rule + " "))
    value = re.search(word + r" ([0-9.]+|inf) um", line)
    return float(value.group(1)) if value else None, int(line.rsplit(" ", 1)[1])


def pair(layer, wide, narrow, gap, length, wide_left, wide_first):
    if wide_left:
        boxes = [(layer, (0, 0, wide, length)), (layer, (wide + gap, 0, wide + gap + narrow, length))]
    else:
        boxes = [(layer, (narrow + gap, 0, narrow + gap + wide, length)), (layer, (0, 0, narrow, length))]
    return boxes if wide_first else boxes[::-1]


ORDERS = [(True, True), (True, False), (False, True), (False, False)]


@pytest.mark.parametrize("wide_left, wide_first", ORDERS)
@pytest.mark.parametrize("gap, violations", [(0.22, 0), (0.215, 1)])
def test_metal1_wide_spacing(tmp_path, capsys, wide_left, wide_first, gap, violations):
    path = write(tmp_path, pair(METAL1, 0.5, 0.2, gap, 5, wide_left, wide_first))
    code, output = run(capsys, path)
    assert figure(output, "M1.e", "closest") == (pytest.approx(gap), violations)
    assert code == violations


UPPER = [(METAL2, "M2", *order) for order in ORDERS] + [(METAL3, "M3", True, False), (METAL4, "M4", False, True),
                                                         (METAL5, "M5", False, False)]


@pytest.mark.parametrize("layer, name, wide_left, wide_first", UPPER)
@pytest.mark.parametrize("gap, violations", [(0.24, 0), (0.235, 1)])
def test_upper_metal_wide_spacing(tmp_path, capsys, layer, name, wide_left, wide_first, gap, violations):
    path = write(tmp_path, pair(layer, 0.4, 0.2, gap, 5, wide_left, wide_first))
    code, output = run(capsys, path)
    assert figure(output, name + ".e", "closest") == (pytest.approx(gap), violations)
    assert code == violations


@pytest.mark.parametrize("layer, name, wide, gap", [(METAL1, "M1", 0.3, 0.19), (METAL2, "M2", 0.39, 0.22)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, capsys, layer, name, wide, gap):
    code, output = run(capsys, write(tmp_path, pair(layer, wide, 0.2, gap, 5, True, True)))
    assert figure(output, name + ".e", "closest") == (None, 0) and code == 0


@pytest.mark.parametrize("length, closest, violations", [(1.0, None, 0), (1.01, 0.2, 1)])
def test_parallel_run_must_exceed_one_micron(tmp_path, capsys, length, closest, violations):
    path = write(tmp_path, pair(METAL1, 0.5, 0.2, 0.2, length, True, True))
    code, output = run(capsys, path)
    assert figure(output, "M1.e", "closest") == (closest, violations)
    assert code == violations


@pytest.mark.parametrize("gap, violations", [(0.22, 0), (0.215, 1)])
def test_two_wide_lines_on_metal1(tmp_path, capsys, gap, violations):
    code, output = run(capsys, write(tmp_path, pair(METAL1, 0.5, 0.5, gap, 5, True, True)))
    assert figure(output, "M1.e", "closest") == (pytest.approx(gap), violations)
    assert code == violations


@pytest.mark.parametrize("layer, name", [(METAL1, "M1"), (METAL3, "M3")])
@pytest.mark.parametrize("wide_left, wide_first", [(True, True), (False, False)])
@pytest.mark.parametrize("wide, narrow, length, gap, closest",
                         [(10.5, 10.5, 12, 0.6, 0.6), (10.5, 10.5, 12, 0.55, 0.55), (10.5, 0.5, 12, 0.55, 0.55),
                          (10.0, 10.0, 12, 0.55, None), (10.5, 10.5, 10, 0.55, None)])
def test_wide_and_long_spacing(tmp_path, capsys, layer, name, wide_left, wide_first, wide, narrow, length, gap,
                               closest):
    violations = int(closest is not None and closest < 0.6)
    path = write(tmp_path, pair(layer, wide, narrow, gap, length, wide_left, wide_first))
    code, output = run(capsys, path)
    assert figure(output, name + ".f", "closest") == (closest and pytest.approx(closest), violations)
    assert figure(output, name + ".e", "closest") == (None, 0)
    assert code == violations


TOPMETAL2_CASES = [(5.5, 60, 5.0, 5.0, *order) for order in ORDERS] + \
                  [(5.5, 60, 4.9, 4.9, *order) for order in ORDERS] + \
                  [(5.0, 60, 4.9, None, True, True), (5.5, 50, 4.9, None, False, False)]


@pytest.mark.parametrize("wide, length, gap, closest, wide_left, wide_first", TOPMETAL2_CASES)
def test_topmetal2_wide_spacing(tmp_path, capsys, wide, length, gap, closest, wide_left, wide_first):
    violations = int(closest is not None and closest < 5)
    path = write(tmp_path, pair(TOPMETAL2, wide, 2.0, gap, length, wide_left, wide_first))
    code, output = run(capsys, path)
    assert figure(output, "TM2.bR", "closest") == (closest and pytest.approx(closest), violations)
    assert code == violations


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path, capsys):
    shapes = pair(TOPMETAL2, 5.5, 2.0, 4.9, 60, True, True) + [(IND, (-1, -1, 6, 61))]
    assert run(capsys, write(tmp_path, shapes))[0] == 0


def nplus_and_tie(tie_left, far_edge):
    tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5))]
    nplus = [(ACTIV, (3, 0, 1 + far_edge, 1))]
    shapes = nplus + tie if tie_left else tie + nplus
    if not tie_left:
        shapes = [(layer, (1 - x2, y1, 1 - x1, y2)) for layer, (x1, y1, x2, y2) in shapes]
    return shapes


@pytest.mark.parametrize("tie_left", [True, False])
@pytest.mark.parametrize("far_edge, violations", [(19.99, 0), (20.01, 1)])
def test_lu_b_distance_to_tie(tmp_path, capsys, tie_left, far_edge, violations):
    code, output = run(capsys, write(tmp_path, nplus_and_tie(tie_left, far_edge)))
    worst, count = figure(output, "LU.b", "worst distance")
    assert worst == pytest.approx(far_edge, abs=0.002)
    assert count == violations and code == violations


@pytest.mark.parametrize("corner, violations", [(14.0, 0), (14.2, 1)])
def test_lu_b_is_euclidean(tmp_path, capsys, corner, violations):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5)), (ACTIV, (2, 2, 1 + corner, 1 + corner))]
    code, output = run(capsys, write(tmp_path, shapes))
    worst, count = figure(output, "LU.b", "worst distance")
    assert worst == pytest.approx(corner * 2 ** 0.5, abs=0.005)
    assert count == violations and code == violations


def ring(outer, inner):
    polygon = db.DPolygon(db.DBox(*outer))
    polygon.insert_hole(db.DBox(*inner))
    return polygon


@pytest.mark.parametrize("size, nplus, worst", [(25, (3, 3, 22, 10), 9.0), (50, (3, 20, 47, 30), 24.0)])
def test_lu_b_inside_guard_ring(tmp_path, capsys, size, nplus, worst):
    shapes = [(ACTIV, ring((0, 0, size, size), (1, 1, size - 1, size - 1))),
              (PSD, ring((-0.5, -0.5, size + 0.5, size + 0.5), (1.5, 1.5, size - 1.5, size - 1.5))),
              (ACTIV, nplus)]
    code, output = run(capsys, write(tmp_path, shapes))
    assert figure(output, "LU.b", "worst distance") == (pytest.approx(worst, abs=0.002), int(worst > 20))
    assert code == int(worst > 20)


def test_lu_b_ignores_nplus_in_nwell(tmp_path, capsys):
    shapes = nplus_and_tie(True, 30) + [(NWELL, (2, -2, 40, 3))]
    code, output = run(capsys, write(tmp_path, shapes))
    assert figure(output, "LU.b", "worst distance")[1] == 0 and code == 0


def test_lu_b_without_any_tie_fails(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 2, 1)), (METAL1, (0, 5, 0.2, 10))]
    code, output = run(capsys, write(tmp_path, shapes, base=False))
    assert figure(output, "LU.b", "worst distance") == (float("inf"), 1) and code == 1


def test_missing_file_fails(tmp_path, capsys):
    assert run(capsys, str(tmp_path / "absent.gds"))[0] == 2


def test_garbled_file_fails(tmp_path, capsys):
    path = Path(write(tmp_path, []))
    path.write_bytes(path.read_bytes()[:40] + b"\x7f" * 64)
    assert run(capsys, str(path))[0] == 2


@pytest.mark.parametrize("shapes", [[(METAL1, (0, 0, 1, 1))], [(ACTIV, (0, 0, 1, 1))],
                                    [(ACTIV, (0, 0, 1, 1)), (PSD, (-1, -1, 2, 2)), (METAL1, (0, 0, 1, 1))]])
def test_layout_without_needed_layers_fails(tmp_path, capsys, shapes):
    assert run(capsys, write(tmp_path, shapes, base=False))[0] == 2


def test_unknown_top_cell_fails(tmp_path, capsys):
    path = write(tmp_path, [])
    assert run(capsys, path, "--top", "core")[0] == 0
    assert run(capsys, path, "--top", "other")[0] == 2


def test_second_top_cell_needs_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.read(write(tmp_path, []))
    layout.create_cell("spare")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert run(capsys, path)[0] == 2
    assert run(capsys, path, "--top", "core")[0] == 0


def test_command_line(tmp_path):
    path = write(tmp_path, pair(METAL2, 0.4, 0.2, 0.235, 5, True, True))
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    assert result.returncode == 1
    assert "M2.e" in result.stdout and result.stdout.endswith("fail, violations 1\n")
