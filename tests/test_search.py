import math
import shutil
from pathlib import Path

import pytest

from eista import ngspice

ROOT = Path(__file__).resolve().parents[1]
LAW = ROOT / "tests" / "cases" / "search_law.sp"
SEARCH = ROOT / "benches" / "lib" / "search.inc"


def law(code, f_top, slope, offset):
    """f0 of tests/cases/search_law.sp at this code."""
    x = slope * (code - offset)
    return f_top * x / (1 + x)


def search(folder, f_top, slope, offset):
    """The code that search.inc finds on the law, from a real ngspice run. A missing ngspice fails."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = f"""* search on a known law
.include "{LAW}"
.param f_top={f_top!r} slope={slope!r} offset={offset!r}
.include "{SEARCH}"
.end
"""
    return ngspice.run(deck, folder, "search")["search_code"]


def nearest_in_f0(f_top, slope, offset):
    return min(range(14, 256), key=lambda code: abs(math.log(law(code, f_top, slope, offset) / 1e6)))


def nearest_in_code(f_top, slope, offset):
    # the code where the law gives exactly 1 MHz, rounded
    x = 1e6 / (f_top - 1e6)
    return round(offset + x / slope)


# f_top, slope, offset, the code nearest 1 MHz in f0, the lower and the upper neighbour of 1 MHz
CASES = {
    # 14 lies nearer 1 MHz in code (1 MHz falls at 14.45) but 15 in f0 (743 kHz and 1.274 MHz)
    "nearer in f0 than in code": (4.45621e6, 0.2, 13, 15, 14, 15),
    # 1 MHz at 16.2, the lower neighbour nearer; seven halvings leave 15 and 17, and 17 is picked
    "lower neighbour": (8e6, 1 / 7 / 16.2, 0, 16, 16, 17),
    # 1 MHz at 15.8, the upper neighbour nearer; seven halvings leave 15 and 17, and 15 is picked
    "upper neighbour": (8e6, 1 / 7 / 15.8, 0, 16, 15, 16),
    # 1 MHz at 100.3, in the middle of the used codes
    "middle": (8e6, 1 / 7 / 100.3, 0, 100, 100, 101),
}


@pytest.mark.parametrize("case", CASES)
def test_search_finds_the_code_nearest_in_f0(tmp_path, case):
    f_top, slope, offset, expected, below, above = CASES[case]
    assert law(below, f_top, slope, offset) < 1e6 < law(above, f_top, slope, offset)
    assert nearest_in_f0(f_top, slope, offset) == expected
    # every code stays within the search's sweep of 100 kHz to 10 MHz
    assert 100e3 < law(14, f_top, slope, offset) < law(255, f_top, slope, offset) < 10e6
    assert search(tmp_path, f_top, slope, offset) == expected


def test_the_cases_tell_the_nearest_codes_apart():
    # the first case has its nearest code in code on the other side from its nearest code in f0
    f_top, slope, offset, expected, below, above = CASES["nearer in f0 than in code"]
    assert nearest_in_code(f_top, slope, offset) == below != expected
    # and nearer by the difference in hertz, the farther neighbour in f0 as well
    assert abs(law(below, f_top, slope, offset) - 1e6) < abs(law(above, f_top, slope, offset) - 1e6)
    # the neighbour cases pick each side once
    assert CASES["lower neighbour"][3] == CASES["lower neighbour"][4]
    assert CASES["upper neighbour"][3] == CASES["upper neighbour"][5]


def test_search_refuses_a_law_out_of_its_sweep(tmp_path):
    # a law whose f0 leaves the sweep makes the search's measure fail, which is an error, never a code
    with pytest.raises(ngspice.SimulationError):
        search(tmp_path, 1e9, 1e-4, 0)
