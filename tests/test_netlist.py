import pytest

from meas import netlist
from meas.netlist import NetlistError

TEXT = """* two cells
.subckt tsd_other A B
R1 A B 1k
.ends tsd_other
.subckt tsd_bias VDD VSS EN
+ X1 w=1u
XMN1 X1 X1 VBN VSS sg13_hv_nmos
+ w=4u l=2u
XQ1 VBN VBN VSS VSS npn13G2 Nx=1
.ENDS tsd_bias
"""


def test_continuations_are_joined():
    lines = netlist.logical_lines(TEXT)
    assert ".subckt tsd_bias VDD VSS EN X1 w=1u" in lines
    assert "XMN1 X1 X1 VBN VSS sg13_hv_nmos w=4u l=2u" in lines
    assert not any(line.startswith("+") for line in lines)
    assert netlist.logical_lines("+ orphan\nR1 a b 1k") == ["+ orphan", "R1 a b 1k"]


def test_ports_and_body_of_one_cell():
    assert netlist.ports(TEXT, "tsd_bias") == ["VDD", "VSS", "EN", "X1"]
    assert netlist.subcircuit(TEXT, "tsd_bias") == [
        "XMN1 X1 X1 VBN VSS sg13_hv_nmos w=4u l=2u", "XQ1 VBN VBN VSS VSS npn13G2 Nx=1"]
    assert netlist.subcircuit(TEXT, "tsd_other") == ["R1 A B 1k"]


def test_a_missing_doubled_or_open_cell_fails():
    with pytest.raises(NetlistError, match="0 definitions of tsd_core"):
        netlist.subcircuit(TEXT, "tsd_core")
    with pytest.raises(NetlistError, match="2 definitions of tsd_bias"):
        netlist.ports(TEXT + TEXT, "tsd_bias")
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.subcircuit(TEXT.replace(".ENDS tsd_bias", ""), "tsd_bias")
    # a name that starts another cell's is no definition of it
    with pytest.raises(NetlistError, match="0 definitions"):
        netlist.ports(TEXT, "tsd_bia")


def test_instance_by_port_name():
    assert netlist.instance("xb", TEXT, "tsd_bias") == "xb VDD VSS EN X1 tsd_bias"
    assert netlist.instance("xb", TEXT, "tsd_bias", {"vss": "0", "X1": "X1_GATE"}) == \
        "xb VDD 0 EN X1_GATE tsd_bias"
    with pytest.raises(NetlistError, match="RSEL is not a port of tsd_bias"):
        netlist.instance("xb", TEXT, "tsd_bias", {"RSEL": "0"})


def test_device_reads_nets_and_model():
    assert netlist.device("X0 VDD VPB ds VDD sg13_hv_pmos ad=1p w=10u") == ("X0", ["VDD", "VPB", "ds", "VDD"], "sg13_hv_pmos")
    assert netlist.device("XCOMP VDD VSS ENB INP VA VPB VPC HOT tsd_comp")[2] == "tsd_comp"
    assert netlist.device("R1 a b r=1k") == ("R1", ["a", "b"], "resistor")
    assert netlist.device("Rfloat0 n 0 1e15") is None and netlist.device("Cw0 a b 1f") is None
    assert netlist.device("") is None and netlist.device(".param w=1u") is None


def test_simulated_names_the_extracted_blocks():
    both = "* The cells of bench trip\n* tsd_bias, extracted by the project\n.subckt tsd_bias A\n.ends\n" \
           "* tsd_core, extracted by the project\n.subckt tsd_core A\n.ends\n"
    assert netlist.simulated(both) == "tsd_bias and tsd_core extracted"
    one = both.replace("* tsd_bias, extracted by the project", "* tsd_bias")
    assert netlist.simulated(one) == "tsd_core extracted"
    assert netlist.simulated(".subckt tsd_core A\n.ends\n") == "schematic"
