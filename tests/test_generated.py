import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dac_schematic_is_its_generator_output(tmp_path):
    written = tmp_path / "eista_dac.sch"
    subprocess.run([sys.executable, str(ROOT / "cells/eista_dac_sch.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "cells/eista_dac.sch").read_text()
