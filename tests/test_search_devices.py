# ---------------------------------------------------------------------------
# test_search_devices.py   Search device lookup tests
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import search_devices
from measure.tone import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "search_devices_cells.spice"


def edited(tmp_path, pattern, replacement, count=1):
    """A copy of the case netlist with one regular-expression edit."""
    text, made = re.subn(pattern, replacement, CELLS.read_text(), count=count, flags=re.MULTILINE)
    assert made == count
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Known netlist
# ---------------------------------------------------------------------------

def test_schematic_names():
    table = search_devices.leg_table(CELLS)
    assert len(table) == 20
    (a_device, a_model, a_junction), (b_device, b_model, b_junction) = table[0]
    assert (a_device, a_model, a_junction) == ("xdut.xgm.xm9", "msky130_fd_pr__pfet_01v8", "ibd")
    assert (b_device, b_model, b_junction) == ("xdut.xgm.xm25", "msky130_fd_pr__pfet_01v8_lvt", "ibd")
    assert table[1][1][0] == "xdut.xgm.xm10"
    assert table[-1][0][0] == "xdut.xif.xm3"
    assert table[-1][1][0] == "xdut.xif.xm4"


def test_drain_source_swap_reads_other_junction(tmp_path):
    netlist = edited(tmp_path, r"^XM9 XN1 XN1 SN1 SN1 ", "XM9 SN1 XN1 XN1 SN1 ")
    table = search_devices.leg_table(netlist)
    assert table[0][0] == ("xdut.xgm.xm9", "msky130_fd_pr__pfet_01v8", "ibs")


def test_renumbered_devices(tmp_path):
    netlist = edited(tmp_path, r"^XM25 ", "X0 ")
    assert search_devices.leg_table(netlist)[0][1][0] == "xdut.xgm.x0"


# ---------------------------------------------------------------------------
# Broken netlists
# ---------------------------------------------------------------------------

def test_missing_device(tmp_path):
    netlist = edited(tmp_path, r"^XM25 .*\n", "")
    with pytest.raises(MeasureError, match="0 devices between sn1 and vgn"):
        search_devices.leg_table(netlist)


def test_two_devices(tmp_path):
    netlist = edited(tmp_path, r"^(XM25 .*)\n", "\\1\nXM99 SN1 SETTLEB VGN VGN sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42\n")
    with pytest.raises(MeasureError, match="2 devices between sn1 and vgn"):
        search_devices.leg_table(netlist)


def test_wrong_bulk(tmp_path):
    netlist = edited(tmp_path, r"^XM9 XN1 XN1 SN1 SN1 ", "XM9 XN1 XN1 SN1 VDD ")
    with pytest.raises(MeasureError, match="bulk vdd, expected sn1"):
        search_devices.leg_table(netlist)


def test_missing_block(tmp_path):
    netlist = edited(tmp_path, r"^\.subckt if_buffer ", ".subckt other_buffer ")
    with pytest.raises(MeasureError, match="no .subckt if_buffer"):
        search_devices.leg_table(netlist)


def test_missing_file_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "search_devices.cir"
    output.write_text("stale\n")
    status = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "search_devices.py"), str(tmp_path / "none.spice"), str(output)],
        capture_output=True, text=True)
    assert status.returncode == 1
    assert "no such netlist" in status.stderr
    assert not output.exists()


def test_command_writes_variables(tmp_path):
    output = tmp_path / "search_devices.cir"
    status = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "search_devices.py"), str(CELLS), str(output)],
        capture_output=True, text=True)
    assert status.returncode == 0, status.stderr
    text = output.read_text()
    for name in ("leg_a_dev", "leg_a_model", "leg_a_junction", "leg_b_dev", "leg_b_model", "leg_b_junction"):
        assert re.search(rf"^set {name} = \( (\S+ ){{20}}\)$", text, flags=re.MULTILINE), name
