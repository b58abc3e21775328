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


@pytest.mark.parametrize("tok, value", [("10u", 10e-6), ("2.2p", 2.2e-12), ("1meg", 1e6),
                                        ("5mA", 5e-3), ("3", 3.0), ("-1.5e-3", -1.5e-3),
                                        ("100k", 1e5), ("0.5n", 0.5e-9)])
def test_spice_number(tok, value):
    assert netlist.spice_number(tok) == pytest.approx(value, rel=1e-12)


def test_spice_number_rejects_expression():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        netlist.spice_number("{vdd}")


SOURCES = """* title
VDD vdd 0 {vdd}
IIB 0 ibias 10u
VN np 0 dc 0.2 ac 1 PWL(0 0 1n 1)
.subckt inner a b
IIB a b 3u
.ends inner
.control
IIB 0 x 1
.endc
"""


def test_source_dc_reads_the_top_level_source():
    assert netlist.source_dc(SOURCES, "iib") == pytest.approx(10e-6)
    assert netlist.source_dc(SOURCES, "VN") == pytest.approx(0.2)


def test_source_dc_expression_or_missing_raises():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        netlist.source_dc(SOURCES, "VDD")
    with pytest.raises(MeasureError, match="0 top-level sources"):
        netlist.source_dc(SOURCES, "IX")
