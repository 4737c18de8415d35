import importlib.util
from pathlib import Path

import pytest

from eista.records import RecordError

SCRIPT = Path(__file__).parents[1] / "benches" / "datasheet" / "plot_records.py"
spec = importlib.util.spec_from_file_location("plot_records", SCRIPT)
plot_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_records)

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def model_codes(tmp_path, change=None):
    lines = ["# written by make model-codes at commit abc1234: bench model_codes", "# corner refsel code ..."]
    for corner in CORNERS:
        for mode in (0, 1):
            for code in (64, 14):
                lines.append(f"{corner} {mode} {code} {code * 15000:.6g} {code * 15100:.6g} 0.66 0.71 0.708 0.28")
    text = "\n".join(lines) + "\n"
    path = tmp_path / "model_codes.txt"
    path.write_text(change(text) if change else text)
    return path


def drift(tmp_path, change=None):
    lines = ["# written by make drift at commit abc1234: typical process"]
    for mode in (0, 1):
        for sweep, temp, vdd in (("temp", -40, 3.3), ("temp", 27, 3.3), ("vdd", 27, 3.0), ("vdd", 27, 3.3), ("vdd", 27, 3.6)):
            lines.append(f"refsel={mode} {sweep} {temp} {vdd} {1e5 + temp * 1e3 + mode * 10:.6g} +0.00 "
                         f"{0.99e5 + temp * 1e3:.6g} 0.7 68 -0.26 +0.46")
    text = "\n".join(lines) + "\n"
    path = tmp_path / "drift.txt"
    path.write_text(change(text) if change else text)
    return path


def test_model_codes_in_code_order(tmp_path):
    curves, origin = plot_records.read_model_codes(model_codes(tmp_path))
    assert origin == ("make model-codes", "abc1234")
    assert curves[("slow_hot", 1)] == [(14, 210000.0, 211400.0), (64, 960000.0, 966400.0)]


def test_drift_by_mode_and_sweep(tmp_path):
    curves, origin = plot_records.read_drift(drift(tmp_path))
    assert origin == ("make drift", "abc1234")
    # filter and model at each point, in order of the point
    assert curves[(1, "temp")] == [(-40.0, 60010.0, 59000.0), (27.0, 127010.0, 126000.0)]
    assert [point for point, *_ in curves[(0, "vdd")]] == [3.0, 3.3, 3.6]


@pytest.mark.parametrize("reader, writer, change, message", [
    ("read_model_codes", model_codes, lambda text: text.replace("fast_hot 1 14 210000", "fast_hot 1 failed: no table"), "failed row"),
    ("read_model_codes", model_codes, lambda text: text.replace(" 0.28\n", "\n", 1), "row of 8 words"),
    ("read_model_codes", model_codes, lambda text: text.replace("typ 0 64 960000", "typ 0 64 96O000"), "not a number"),
    ("read_model_codes", model_codes, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fast_cold 1")), "fast_cold refsel=1"),
    ("read_model_codes", model_codes, lambda text: text.replace("# written by make model-codes at commit abc1234", "# model codes"), "names no make target"),
    ("read_drift", drift, lambda text: text.replace("refsel=1 temp -40", "refsel=1 heat -40"), "not a row"),
    ("read_drift", drift, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("refsel=0 vdd")), "refsel=0 vdd"),
])
def test_bad_records_fail(tmp_path, reader, writer, change, message):
    with pytest.raises(RecordError, match=message):
        getattr(plot_records, reader)(writer(tmp_path, change))


def test_missing_record_fails(tmp_path):
    assert plot_records.main(["--records", str(tmp_path), "--into", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_plots_are_written(tmp_path):
    model_codes(tmp_path)
    drift(tmp_path)
    assert plot_records.main(["--records", str(tmp_path), "--into", str(tmp_path)]) == 0
    assert (tmp_path / "f0_codes.png").stat().st_size > 10000
    assert (tmp_path / "drift.png").stat().st_size > 10000
