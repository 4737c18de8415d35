import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


@pytest.fixture
def bench_without_core(tmp_path):
    """Runs a command bench as signoff would, on a netlist of leaf cells that lacks eista_core."""
    def run(module):
        cells = Path(__file__).parent / "cases" / "cells_without_core.spice"
        environment = os.environ | {"SIGNOFF_HEADER": str(cells), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path)}
        return subprocess.run([sys.executable, "-m", module], cwd=Path(__file__).parents[1], env=environment,
                              capture_output=True, text=True, timeout=60)
    return run
