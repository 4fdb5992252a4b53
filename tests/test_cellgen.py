import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = sorted((ROOT / "scripts" / "cellgen").glob("*.py"))
CELLS = [script.stem for script in GENERATORS if script.stem != "dev"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cell_equals_its_generator(cell, tmp_path):
    env = dict(os.environ, CELLGEN_OUT=str(tmp_path))
    subprocess.run([sys.executable, str(ROOT / "scripts" / "cellgen" / f"{cell}.py")], env=env, check=True)
    assert (tmp_path / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()
