"""Netlist statistics"""

import pytest

from arkspread import netlist
from arkspread.measure import MeasureError

CELLS = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pull-up
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 m=3
.ends
.subckt top in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv m=2
c1 mid vss 1f
xr mid vss vss sky130_fd_pr__res_high_po_0p35 l=2
.ends top
"""


def test_counts_instances_and_devices(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    bodies = netlist.read_subcircuits([path])
    assert netlist.mosfets(bodies, "inv") == (2, 4)
    assert netlist.mosfets(bodies, "top") == (4, 12)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.replace("x2 mid out vdd vss inv m=2", "x2 mid out vdd vss nand"))
    bodies = netlist.read_subcircuits([path])
    assert netlist.mosfets(bodies, "inv") == (2, 4)
    with pytest.raises(MeasureError):
        netlist.mosfets(bodies, "top")
    with pytest.raises(MeasureError):
        netlist.mosfets(bodies, "absent")
    with pytest.raises(MeasureError):
        netlist.read_subcircuits([tmp_path / "none.sp"])
