import re
import subprocess

import pytest

from utpix.netlist import subckt_pins
from utpix.report import cells_table
from utpix.tech import ROOT, cdl, known_cells


@pytest.mark.parametrize("cell", known_cells())
def test_verilog_model_compiles_with_the_cdl_signal_pins(cell):
    v = ROOT / "views" / "verilog" / f"{cell}.v"
    p = subprocess.run(["iverilog", "-o", "/dev/null", str(v)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    ports = re.findall(r"(?:input|output)\s+(\w+)", v.read_text())
    assert sorted(ports) == sorted(set(subckt_pins(cdl(cell), cell)) - {"VDD", "VSS"})


def test_cells_report_is_current():
    assert (ROOT / "reports" / "cells.md").read_text() == cells_table()
