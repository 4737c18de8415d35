import numpy as np
import pytest

from eista import dnl, post
from eista.records import RecordError

CODES = np.arange(14, 256)


def ideal(reference=10e-6, gain=1.0):
    return gain * reference / 64 * CODES


def bit_error(output, bit, error, reference=10e-6):
    """output with bit's weight off by error LSB"""
    return output + error * reference / 64 * ((CODES >> bit) & 1)


def test_ideal_dac_has_no_step_error():
    reference = np.full(CODES.shape, 10e-6)
    departure, code, output = dnl.worst_step(CODES, reference, (ideal(), ideal()))
    assert departure == pytest.approx(0, abs=1e-9)


def test_gain_error_is_not_a_step_error_but_counts_against_the_reference():
    reference = np.full(CODES.shape, 10e-6)
    departure, code, output = dnl.worst_step(CODES, reference, (ideal(gain=1.02), ideal()))
    assert departure == pytest.approx(0.02, abs=1e-9)
    assert output == 0


def test_msb_error_lands_on_the_msb_step():
    reference = np.full(CODES.shape, 10e-6)
    departure, code, output = dnl.worst_step(CODES, reference, (ideal(), bit_error(ideal(), 7, 0.3)))
    # 127 to 128 adds bit 7's error and nothing else
    assert departure == pytest.approx(0.3, abs=1e-9)
    assert code == 128
    assert output == 1


def test_worst_of_both_outputs_in_either_order():
    reference = np.full(CODES.shape, 10e-6)
    small = bit_error(ideal(), 6, -0.1)
    large = bit_error(ideal(), 5, 0.25)
    first = dnl.worst_step(CODES, reference, (small, large))
    second = dnl.worst_step(CODES, reference, (large, small))
    assert first[:2] == pytest.approx(second[:2])
    assert first[0] == pytest.approx(0.25, abs=1e-9)
    assert (first[2], second[2]) == (1, 0)


def test_dead_bit_gives_a_step_of_zero():
    reference = np.full(CODES.shape, 10e-6)
    departure, code, output = dnl.worst_step(CODES, reference, (bit_error(ideal(), 0, -1.0), ideal()))
    assert departure == pytest.approx(1.0, abs=1e-9)
    assert code % 2 == 1


def test_stuck_bit_gives_a_step_of_two():
    reference = np.full(CODES.shape, 10e-6)
    stuck = ideal() + 10e-6 / 64 * (1 - ((CODES >> 3) & 1)) * 8
    departure, code, output = dnl.worst_step(CODES, reference, (ideal(), stuck))
    assert departure >= 1.0
    assert output == 1


def test_lsb_comes_from_the_reference_not_from_the_outputs():
    half = np.full(CODES.shape, 5e-6)
    departure, code, output = dnl.worst_step(CODES, half, (ideal(), ideal()))
    assert departure == pytest.approx(1.0, abs=1e-9)


def test_refuses_missing_codes_and_bad_currents():
    reference = np.full(CODES.shape, 10e-6)
    with pytest.raises(RecordError, match="codes"):
        dnl.worst_step(CODES[1:], reference[1:], (ideal()[1:], ideal()[1:]))
    with pytest.raises(RecordError, match="codes"):
        dnl.worst_step(CODES[::-1], reference, (ideal(), ideal()))
    with pytest.raises(RecordError, match="not positive"):
        dnl.worst_step(CODES, reference, (-ideal(), ideal()))
    with pytest.raises(RecordError, match="not positive"):
        dnl.worst_step(CODES, -reference, (ideal(), ideal()))
    with pytest.raises(RecordError, match="finite"):
        dnl.worst_step(CODES, reference, (np.where(CODES == 100, np.nan, ideal()), ideal()))
    with pytest.raises(RecordError, match="length"):
        dnl.worst_step(CODES, reference, (ideal(), ideal()[:-1]))


def write_record(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def test_post_prints_the_figure(tmp_path, capsys):
    reference = np.full(CODES.shape, 10e-6)
    record = tmp_path / "dac.txt"
    write_record(record, zip(CODES, reference, bit_error(ideal(), 7, -0.4), ideal()))
    assert post.main(["dnl", str(record)]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.40000" in printed
    assert "dnl_code = 128" in printed
    assert "dnl_output = 1" in printed


def test_post_fails_on_a_garbled_or_missing_record(tmp_path, capsys):
    record = tmp_path / "dac.txt"
    assert post.main(["dnl", str(record)]) == 1
    record.write_text("14 1e-5 2e-6\n")
    assert post.main(["dnl", str(record)]) == 1
    record.write_text("14 1e-5 2e-6 oops\n")
    assert post.main(["dnl", str(record)]) == 1
    rows = list(zip(CODES, np.full(CODES.shape, 10e-6), ideal(), ideal()))
    write_record(record, rows[:100])
    assert post.main(["dnl", str(record)]) == 1
