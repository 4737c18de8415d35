from pathlib import Path

import pytest

from eista import headroom

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_either_way(order):
    lines = ["refsel=0 slow_cold x1_mnt_vds_minus_limit_low = 0.0512", "refsel=0 slow_hot x2_mnt_vds_minus_limit_low = 0.0472"][::order]
    assert headroom.smallest_margin(lines, 0) == "# smallest margin, refsel=0: 47.2 mV, x2_mnt_vds_minus_limit_low at slow_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_below_zero_either_way(order):
    lines = ["refsel=1 hot x1_mpt_vds_minus_limit_high = -0.0623402", "refsel=1 hot x2_mpt_vds_minus_limit_high = -0.0596587",
             "refsel=1 cold x2_mnt_vds_minus_vdsat_low = 0.2"][::order]
    assert headroom.smallest_margin(lines, 1) == "# smallest margin, refsel=1: -62.3 mV, x1_mpt_vds_minus_limit_high at hot"


def test_each_mode_on_its_own_lines():
    lines = ["refsel=0 cold a = 0.03", "refsel=1 cold b = 0.01", "refsel=10 cold c = 0.001", "refsel=0 hot d = 0.02"]
    assert headroom.smallest_margin(lines, 0) == "# smallest margin, refsel=0: 20.0 mV, d at hot"
    assert headroom.smallest_margin(lines, 1) == "# smallest margin, refsel=1: 10.0 mV, b at cold"


@pytest.mark.parametrize("lines", [
    ["refsel=0 cold a = 0.03", "refsel=0 hot failed: ngspice exited 1, see run.log"],
    ["refsel=0 hot failed: 59 of 60 margins printed", "refsel=0 cold a = 0.03"],
    ["refsel=1 cold a = 0.03"],
    [],
])
def test_a_failed_or_missing_run_gives_no_margin(lines):
    assert headroom.smallest_margin(lines, 0) == "# smallest margin, refsel=0: none, a run failed"


@pytest.mark.parametrize("line", ["refsel=0 cold a = 0.0x3", "refsel=0 cold a = nan", "refsel=0 cold a 0.03",
                                  "refsel=0 cold a = ", "refsel=0 cold a = 0.03 lost"])
def test_a_garbled_line_is_an_error(line):
    with pytest.raises(headroom.RecordError):
        headroom.smallest_margin(["refsel=0 hot b = 0.05", line], 0)


def test_main_prints_each_mode_and_fails_on_a_garbled_record(tmp_path, capsys):
    record = tmp_path / "record.txt"
    record.write_text("refsel=0 cold a = 0.03\nrefsel=1 cold b = 0.0x1\n")
    assert headroom.main([str(record), "0", "1"]) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[0] == "# smallest margin, refsel=0: 30.0 mV, a at cold"
    assert output[1].startswith("# smallest margin, refsel=1 failed: not a number")
    assert headroom.main([str(tmp_path / "missing.txt"), "0"]) == 1
    assert "missing" in capsys.readouterr().out


def test_the_committed_record_agrees_with_its_summary():
    text = (ROOT / "doc" / "headroom.txt").read_text().splitlines()
    rows = [line.removesuffix(" lost") for line in text if not line.startswith("#")]
    for mode in (0, 1):
        assert headroom.smallest_margin(rows, mode) in text
