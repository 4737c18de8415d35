import re
from pathlib import Path

import pytest

from eista import links

CASES = Path(__file__).parent / "cases"
TOP = (Path(__file__).parents[1] / "spice" / "eista.spice").read_text()


@pytest.fixture
def conveyor():
    return (CASES / "links_cccii.spice").read_text()


def test_copy_ratios_from_the_widths(conveyor):
    assert links.ratio(conveyor, "MPBL", "MPB") == pytest.approx(0.2)
    assert links.ratio(conveyor, "MPT", "MPB") == pytest.approx(0.8)
    assert links.ratio(conveyor, "MNT", "MNB") == pytest.approx(4.0)


def test_copy_ratio_needs_equal_lengths(conveyor):
    with pytest.raises(links.LinkError, match="differ in length"):
        links.ratio(conveyor.replace("w=256u l=4u", "w=256u l=1u"), "MNT", "MNB")


def test_missing_device_fails(conveyor):
    with pytest.raises(links.LinkError):
        links.ratio(conveyor, "MPBX", "MPB")
    with pytest.raises(links.LinkError, match="XMNT"):
        links.ideal_conveyor(conveyor.replace("XMNT ", "XMNQ "), ["ntail"])
    with pytest.raises(links.LinkError, match="0 lines"):
        links.ideal_conveyor(conveyor.replace("XMNB bn bn", "XMNB bn bq"), ["ntail"])


def test_a_line_that_matches_twice_fails():
    with pytest.raises(links.LinkError, match="2 lines"):
        links.replace_once("a 1\na 2\n", r"^a \d$", "b", "twice")


def test_ideal_tails_and_leg(conveyor):
    text = links.ideal_conveyor(conveyor, ["leg", "ptail", "ntail"])
    assert re.search(r"^fmpbl vdd bn vmpb 0\.2$", text, re.M)
    assert re.search(r"^fmpt vdd sp vmpb 0\.8$", text, re.M)
    assert re.search(r"^fmnt sn vss vmnb 4$", text, re.M)
    assert "XMPB ib_sense ib vdd vdd" in text and "vmpb ib_sense ib 0" in text
    assert "XMNB bn_sense bn vss vss" in text and "vmnb bn bn_sense 0" in text
    assert "XMPBL" not in text and "XMPT " not in text and "XMNT " not in text


def test_only_the_links_asked_for(conveyor):
    text = links.ideal_conveyor(conveyor, ["leg"])
    assert "fmpbl" in text and "XMPT sp ib vdd vdd" in text and "XMNT sn bn vss vss" in text
    assert links.ideal_conveyor(conveyor, []) == conveyor


def test_held_reference_and_ideal_dac():
    text = links.ideal_top(TOP, ["reference", "dac"], reference_a=9.5e-6)
    assert re.search(r"^xref .* reference_open eista_ref$", text, re.M)
    assert "ireference_held vdd idac 9.500000e-06" in text
    assert re.search(r"^xdac vdd vss idac_sense b0 .* b7 ib1_open ib2_open ibuf pd eista_dac$", text, re.M)
    assert "fib1 ib1 vss vdac 1" in text and "fib2 ib2 vss vdac 1" in text


def test_reference_needs_its_current():
    with pytest.raises(links.LinkError, match="3.3 V"):
        links.ideal_top(TOP, ["reference"])


def test_coefficient_known_answer():
    # 3% over 0.6 V is 5 %/V, and a falling f0 is negative
    assert links.coefficient({3.0: 0.985e6, 3.3: 1.0e6, 3.6: 1.015e6}) == pytest.approx(5.0)
    assert links.coefficient({3.0: 1.015e6, 3.3: 1.0e6, 3.6: 0.985e6}) == pytest.approx(-5.0)
    assert links.coefficient({3.0: 0.985e6, 3.3: 0.9e6, 3.6: 1.015e6}) == pytest.approx(3.0 / 0.6 / 0.9)


@pytest.mark.parametrize("runs", [{3.0: 0.97e6, 3.6: 1.03e6}, {}, {3.0: 0.97e6, 3.3: 0.0, 3.6: 1.03e6}])
def test_coefficient_refuses_missing_or_bad_runs(runs):
    with pytest.raises(links.LinkError):
        links.coefficient(runs)


def test_split_adds_up_to_the_total():
    coefficients = [4.5, 4.3, 4.1, 3.7, 3.4, 2.9]
    shares = links.split(coefficients)
    assert [name for name, _ in shares] == [name for name, _ in links.LINKS] + ["conveyor"]
    assert [round(value, 6) for _, value in shares] == [0.2, 0.2, 0.4, 0.3, 0.5, 2.9]
    assert sum(value for _, value in shares) == pytest.approx(coefficients[0])


def test_split_needs_every_stage():
    with pytest.raises(links.LinkError):
        links.split([4.5, 4.3])


def test_unknown_corner_or_missing_spiceinit_fails(tmp_path, capsys):
    assert links.main([str(tmp_path), "--corners", "nokit_corner"]) == 1
    assert links.main([str(tmp_path), "--corners", "typ"]) == 1
    assert ".spiceinit" in capsys.readouterr().err
