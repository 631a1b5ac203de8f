"""A cell from the kit's CDL, its MOSFETs as calls of the kit's subcircuits."""
import pytest

from settle_time import netlist


def test_dfrbp_1_from_cdl():
    text = netlist.convert(netlist.subckt_lines("sg13g2_dfrbp_1"), "sg13g2_dfrbp_1")
    lines = text.splitlines()
    assert ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS" in lines
    devices = [l for l in lines if l.startswith("X")]
    assert len(devices) == 34
    assert all(l.split()[5] in netlist.DEVICES for l in devices)
    assert "XN11 net12 net2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1" in lines
    assert lines[-1] == ".ends sg13g2_dfrbp_1"


def test_ports():
    assert netlist.ports("sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_missing_cell(tmp_path):
    with pytest.raises(netlist.NetlistError, match="nokit_dff is not in"):
        netlist.subckt_lines("nokit_dff")


def test_garbled_device_line(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT c A B\nMN1 A B VSS VSS nokit_nmos w=1u l=1u\n.ENDS\n")
    with pytest.raises(netlist.NetlistError, match="unexpected device line"):
        netlist.convert(netlist.subckt_lines("c", cdl), "c")
    cdl.write_text(".SUBCKT c A B\nMN1 A B VSS VSS sg13_lv_nmos w=1u l=?\n.ENDS\n")
    with pytest.raises(netlist.NetlistError, match="unreadable parameter"):
        netlist.convert(netlist.subckt_lines("c", cdl), "c")


def test_unterminated_subckt(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT c A B\nMN1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(netlist.NetlistError, match="no .ENDS"):
        netlist.subckt_lines("c", cdl)


def test_ports_in_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist file missing"):
        netlist.ports_in(tmp_path / "none.sp", "sg13g2_dfrbp_1")


def test_ports_in_follows_includes(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt c Q D VDD VSS\n.ends c\n")
    (tmp_path / "cells.spice").write_text('* the cells\n.include "cell.sp"')
    assert netlist.ports_in(tmp_path / "cells.spice", "c") == ["Q", "D", "VDD", "VSS"]
    with pytest.raises(netlist.NetlistError, match="has no .subckt"):
        netlist.ports_in(tmp_path / "cells.spice", "nokit_dff")
    (tmp_path / "bad.spice").write_text('.include "none.sp"\n')
    with pytest.raises(netlist.NetlistError, match="netlist file missing"):
        netlist.ports_in(tmp_path / "bad.spice", "c")
