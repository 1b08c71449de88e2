import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator,cell", [("gen_rnet.py", "hubiq_rnet.sch"),
                                            ("gen_trimbank.py", "hubiq_trimbank.sch")])
def test_committed_schematic_matches_its_generator(tmp_path, generator, cell):
    out = tmp_path / cell
    subprocess.run([sys.executable, str(ROOT / "tools" / generator), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells" / cell).read_text()
