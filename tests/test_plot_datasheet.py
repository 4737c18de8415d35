import importlib.util
from pathlib import Path

import numpy as np
import pytest

from eista.records import RecordError

SCRIPT = Path(__file__).resolve().parents[1] / "benches/datasheet/plot.py"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def tone(hd2_db=-55.0, hd3_db=-72.0, frequency=100e3, start=20e-6, stop=72e-6, step=5e-9):
    t = np.arange(start, stop + step / 2, step)
    phase = 2 * np.pi * frequency * t
    y = 2.33 + 0.1 * np.sin(phase) + 0.1 * 10 ** (hd2_db / 20) * np.cos(2 * phase + 0.4) \
        + 0.1 * 10 ** (hd3_db / 20) * np.sin(3 * phase + 1.1)
    return t, y


def level_at(frequency, level, hertz):
    return level[np.argmin(np.abs(frequency - hertz))]


def test_spectrum_reads_known_harmonics():
    frequency, level = plot.spectrum_dbc(*tone(), 100e3)
    assert frequency[0] == pytest.approx(20e3)
    assert level_at(frequency, level, 100e3) == pytest.approx(0.0, abs=1e-9)
    assert level_at(frequency, level, 200e3) == pytest.approx(-55.0, abs=0.5)
    assert level_at(frequency, level, 300e3) == pytest.approx(-72.0, abs=0.5)
    # nothing leaks into a bin between the harmonics
    assert level_at(frequency, level, 240e3) < -100


def test_spectrum_refuses_garbled_records():
    t, y = tone()
    with pytest.raises(RecordError):
        plot.spectrum_dbc(t[::-1], y, 100e3)
    with pytest.raises(RecordError):
        plot.spectrum_dbc(t, np.where(t > 30e-6, np.nan, y), 100e3)
    with pytest.raises(RecordError, match="too short"):
        plot.spectrum_dbc(*tone(stop=55e-6), 100e3)
    with pytest.raises(RecordError, match="no fundamental"):
        plot.spectrum_dbc(t, np.full_like(y, 2.33), 100e3)


def run_folders(root):
    folders = []
    for bench in plot.BENCHES:
        folder = root / "spec" / bench / "typ"
        folder.mkdir(parents=True)
        folders.append(str(folder))
    return folders


def test_missing_record_fails(tmp_path, capsys):
    into = tmp_path / "doc"
    into.mkdir()
    assert plot.main([*run_folders(tmp_path), "--commit", "abc1234", "--layout", "none.gds", "--into", str(into)]) == 1
    assert "no such record" in capsys.readouterr().err
    assert not list(into.iterdir())


def test_garbled_record_fails(tmp_path, capsys):
    folders = run_folders(tmp_path)
    response = Path(folders[0])
    for code in plot.RESPONSE_CODES:
        (response / f"response_{code}.txt").write_text((CASES / "record_garbled.txt").read_text())
    assert plot.main([*folders, "--commit", "abc1234", "--layout", "none.gds", "--into", str(tmp_path)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_every_bench_must_be_given(tmp_path, capsys):
    folders = run_folders(tmp_path)
    assert plot.main([*folders[:-1], "--commit", "abc1234", "--layout", "none.gds", "--into", str(tmp_path)]) == 1
    assert "no run folder of noise_density" in capsys.readouterr().err


@pytest.mark.parametrize("extracted, label", [(("eista_core", "eista_dac", "eista_ref", "eista_vcm", "eista_buffer"),
                                                "extracted leaves"),
                                               (("eista_core",), "extracted core"), ((), "schematic core")])
def test_netlist_label_of_a_run(tmp_path, extracted, label):
    folder = tmp_path / "spec" / "response" / "typ"
    folder.mkdir(parents=True)
    cells = ["* The cells of bench response"]
    for leaf in ("eista_core", "eista_dac", "eista_ref", "eista_vcm", "eista_buffer"):
        cells += [f"* {leaf}, extracted by Magic"] if leaf in extracted else []
        cells += [f".subckt {leaf} vdd vss", ".ends"]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    assert plot.Run(folder).netlist() == label
