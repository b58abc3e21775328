"""Tests of measure/netlist.py (the stress bench's walk of the simulated netlist)."""

import pytest

from measure import netlist
from measure.wave import MeasureError

DECK = """title line is a comment here
* a two-level hierarchy with one thick-oxide device that must be skipped
.subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15
XH Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends inv
.subckt buf IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS inv
.ends
Xtop a y vdd 0 buf
.control
X9 not a device line in control
.endc
"""


def test_thin_devices_named_as_ngspice_names_nodes():
    devs = dict(netlist.thin_devices("* t\n" + DECK))
    assert set(devs) == {"xtop.x1.xp", "xtop.x1.xn", "xtop.x2.xp", "xtop.x2.xn"}
    assert devs["xtop.x1.xn"] == {"d": "xtop.mid", "g": "a", "s": "0", "b": "0"}
    assert devs["xtop.x2.xp"] == {"d": "y", "g": "xtop.mid", "s": "vdd", "b": "vdd"}


def test_unknown_subcircuit_raises():
    with pytest.raises(MeasureError, match="unknown subcircuit"):
        netlist.thin_devices("* t\nX1 a b nothere\n")


def test_port_count_mismatch_raises():
    with pytest.raises(MeasureError, match="ports"):
        netlist.thin_devices("* t\n" + DECK + "X2 a b buf\n")
