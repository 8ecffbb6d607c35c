# ---------------------------------------------------------------------------
# test_generated.py   Typed-out schematics match their generators
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("block", ["bias", "lo_buffer"])
def test_schematic_matches_generator(tmp_path, block):
    subprocess.run([sys.executable, str(ROOT / "xschem" / f"gen_{block}.py"), str(tmp_path)], check=True)
    for suffix in (".sch", ".sym"):
        written = (tmp_path / f"{block}{suffix}").read_text()
        committed = (ROOT / "xschem" / f"{block}{suffix}").read_text()
        assert written == committed, f"xschem/{block}{suffix} differs from what gen_{block}.py types out"
