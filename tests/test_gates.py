# -----------------------------------------------------------------------------
# test_gates.py    Flow netlist to kit-cell SPICE
# -----------------------------------------------------------------------------

import pytest

from tahsel.gates import PORTS, GatesError, macro_spice, sequencer_spice, with_junctions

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


def test_netlist_known_answer():
    text = sequencer_spice(CDL, LIBRARY)
    assert f".subckt tahsel_sequencer {' '.join(PORTS)}" in text
    assert "X0 n23 VSS VSS VDD VDD RD1 sky130_fd_sc_hd__inv_1" in text
    assert "X1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1" in text
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_junction_areas():
    line = with_junctions("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert line.endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert with_junctions("X1 a b c d sky130_fd_pr__nfet_01v8 w=0.65 l=0.15").endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")


def test_unknown_cell_fails():
    with pytest.raises(GatesError, match="not in the kit"):
        sequencer_spice(CDL.replace("inv_1", "nokit_inv"), LIBRARY)


def test_pin_count_mismatch_fails():
    with pytest.raises(GatesError, match="nets for"):
        sequencer_spice(CDL.replace("VSS VSS VDD VDD RD1", "VSS VDD VDD RD1"), LIBRARY)


def test_port_mismatch_fails():
    with pytest.raises(GatesError, match="ports"):
        sequencer_spice(CDL.replace(" RD2N", " RD3N"), LIBRARY)


def test_empty_or_open_cdl_fails():
    with pytest.raises(GatesError):
        sequencer_spice(HEADER + "\n", LIBRARY)
    with pytest.raises(GatesError):
        sequencer_spice(CDL.replace(".ENDS tahsel_sequencer_pins", ""), LIBRARY)


def test_macro_takes_the_gate_sequencer():
    macro = ".include power_header.spice\n.include tahsel_sequencer.spice\n.subckt tahsel_macro A\n.ends\n"
    text = macro_spice(macro, "../../netlist")
    assert ".include ../../netlist/power_header.spice" in text
    assert ".include tahsel_sequencer_gates.spice" in text
    assert "netlist/tahsel_sequencer.spice" not in text
    with pytest.raises(GatesError, match="exactly once"):
        macro_spice(".include power_header.spice\n", "../../netlist")
