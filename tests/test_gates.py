# -----------------------------------------------------------------------------
# test_gates.py    Flow netlist to kit-cell SPICE
# -----------------------------------------------------------------------------

import pytest

from tahsel.gates import PORTS, GatesError, macro_spice, read_spef, sequencer_spice, with_junctions

LIBRARY = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

HEADER = ".SUBCKT tahsel_sequencer_pins " + " ".join(sorted(PORTS)[:8]) + "\n+ " + " ".join(sorted(PORTS)[8:])
CDL = HEADER + """
X_1_ sequencer.state\\[2\\] VSS VSS VDD VDD RD1
+ sky130_fd_sc_hd__inv_1
XTAP_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
.ENDS tahsel_sequencer_pins
"""

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "tahsel_sequencer_pins"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 sequencer\\.state\\[2\\]
*2 RD1

*PORTS
*2 O

*D_NET *1 0.0025
*CONN
*I *3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *3:A 0.0025
*END

*D_NET *2 0.004
*CONN
*P *2 O
*CAP
1 *2 0.004
*END
"""

WIRES = {"sequencer.state[2]": 2.5e-15, "RD1": 4e-15}


def test_netlist_known_answer():
    text = sequencer_spice(CDL, LIBRARY, WIRES)
    assert f".subckt tahsel_sequencer {' '.join(PORTS)}" in text
    assert "X0 n23 VSS VSS VDD VDD RD1 tahsel_hd__inv_1" in text
    assert "X1 VSS VDD tahsel_hd__tapvpwrvgnd_1" in text
    assert text.count(".subckt tahsel_hd__inv_1 ") == 1
    assert "sky130_fd_sc_hd__" not in text.replace("Each tahsel_hd__ cell is the kit's sky130_fd_sc_hd__", "")


def test_wire_on_each_net():
    text = sequencer_spice(CDL, LIBRARY, WIRES)
    assert "Cwire0 RD1 VSS 4e-15" in text
    assert "Cwire1 n23 VSS 2.5e-15" in text


def test_spef_known_answer():
    assert read_spef(SPEF) == pytest.approx(WIRES)
    femto = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.0025", "2.5").replace("0.004", "4")
    assert read_spef(femto) == pytest.approx(WIRES)


def test_spef_net_not_in_cdl_fails():
    with pytest.raises(GatesError, match="not in the CDL"):
        sequencer_spice(CDL, LIBRARY, dict(WIRES, stray=1e-15))


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 PF", "*C_UNIT 1 KF"), ("*D_NET *2 0.004", "*D_NET *2 x"),
                                      ("*D_NET *2 0.004", "*D_NET *2"), ("*D_NET *2 0.004", "*D_NET *1 0.004"),
                                      ("*D_NET *2 0.004", "*D_NET *2 -0.004")])
def test_garbled_spef_fails(old, new):
    with pytest.raises(GatesError):
        read_spef(SPEF.replace(old, new))


def test_empty_spef_fails():
    with pytest.raises(GatesError):
        read_spef(SPEF[:SPEF.index("*D_NET")])


def test_junction_areas():
    line = with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert line.endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert with_junctions("X1 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15").endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")


def test_unknown_cell_fails():
    with pytest.raises(GatesError, match="not in the kit"):
        sequencer_spice(CDL.replace("inv_1", "nokit_inv"), LIBRARY, WIRES)


def test_pin_count_mismatch_fails():
    with pytest.raises(GatesError, match="nets for"):
        sequencer_spice(CDL.replace("VSS VSS VDD VDD RD1", "VSS VDD VDD RD1"), LIBRARY, WIRES)


def test_port_mismatch_fails():
    with pytest.raises(GatesError, match="ports"):
        sequencer_spice(CDL.replace(" RD2N", " RD3N"), LIBRARY, WIRES)


def test_empty_or_open_cdl_fails():
    with pytest.raises(GatesError):
        sequencer_spice(HEADER + "\n", LIBRARY, WIRES)
    with pytest.raises(GatesError):
        sequencer_spice(CDL.replace(".ENDS tahsel_sequencer_pins", ""), LIBRARY, WIRES)


def test_macro_takes_the_gate_sequencer():
    macro = ".include power_header.spice\n.include tahsel_sequencer.spice\n.subckt tahsel_macro A\n.ends\n"
    text = macro_spice(macro, "../../netlist")
    assert ".include ../../netlist/power_header.spice" in text
    assert ".include tahsel_sequencer_gates.spice" in text
    assert "netlist/tahsel_sequencer.spice" not in text
    with pytest.raises(GatesError, match="exactly once"):
        macro_spice(".include power_header.spice\n", "../../netlist")
