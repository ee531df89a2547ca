# -----------------------------------------------------------------------------
# test_model_bench.py    Figures and parsing of the model bench
# -----------------------------------------------------------------------------

import pytest

from tahsel import model_bench, model_spice
from tahsel.contents import read_contents
from tahsel.model_spice import BenchError

NGSPICE_LOG = """
Warning: xg0.x167:ndiode: IKR too small - model effect disabled!
  Measurements for Transient Analysis

gbl_1               =  1.154164e+00 at=  9.0e-08
ref_1               =  5.888859e-01
offset_mv = 4.22363
"""


# -----------------------------------------------------------------------------
# ngspice figures
# -----------------------------------------------------------------------------

def test_figures_are_read_by_name():
    figures = model_spice.parse_figures(NGSPICE_LOG, ["gbl_1", "ref_1", "offset_mv"])
    assert figures == {"gbl_1": pytest.approx(1.154164), "ref_1": pytest.approx(0.5888859),
                       "offset_mv": pytest.approx(4.22363)}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="gbl_2"):
        model_spice.parse_figures(NGSPICE_LOG, ["gbl_1", "gbl_2"])


@pytest.mark.parametrize("text", ["gbl_1 = failed", "gbl_1 = nan", "gbl_1 = 1.2.3"])
def test_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        model_spice.parse_figures(text, ["gbl_1"])


def test_logic_source_toggles_with_edges():
    wave = model_spice.logic([10e-9], 0, vdd="1.8")
    assert wave == "PWL(0.0000n 0 9.9000n 0 10.1000n 1.8)"
    wave = model_spice.logic([10e-9, 20e-9], 1, vdd="1.8")
    assert wave == "PWL(0.0000n 1.8 9.9000n 1.8 10.1000n 0 19.9000n 0 20.1000n 1.8)"


# -----------------------------------------------------------------------------
# Charge curves
# -----------------------------------------------------------------------------

def linear_curve(farads, vdd=1.8):
    levels = [model_spice.RAMP_TOP * vdd * step / model_spice.RAMP_STEPS
              for step in range(model_spice.RAMP_STEPS + 1)]
    return levels, [farads * level for level in levels]


def test_capacitance_of_a_linear_node():
    curve = linear_curve(50e-15)
    assert model_spice.capacitance(curve, 0.3, 1.5) == pytest.approx(50e-15)
    assert model_spice.capacitance(curve, 1.5, 0.3) == pytest.approx(50e-15)
    assert model_spice.capacitance(curve, 1.0, 1.0) == pytest.approx(50e-15)


def test_share_level_weights_each_start_by_its_capacitance():
    curves = {"gbl": linear_curve(60e-15), "cs0d": linear_curve(40e-15), "bl0": linear_curve(20e-15)}
    level, caps = model_spice.share_level(curves, {"gbl": 1.8, "cs0d": 1.0, "bl0": 0.0})
    assert level == pytest.approx((60 * 1.8 + 40 * 1.0) / 120)
    assert caps["gbl"] == pytest.approx(60e-15)
    assert caps["bl0"] == pytest.approx(20e-15)


def test_level_outside_the_ramp_fails():
    with pytest.raises(BenchError):
        model_spice.capacitance(linear_curve(50e-15), 0.5, 2.5)
    with pytest.raises(BenchError):
        model_spice.capacitance(linear_curve(50e-15), -0.5, 1.0)


def test_level_just_below_ground_takes_the_first_slope():
    levels, charge = linear_curve(50e-15)
    curve = (levels, [value * (1 + 0.5 * index) for index, value in enumerate(charge)])
    first = (curve[1][1] - curve[1][0]) / (levels[1] - levels[0])
    assert model_spice.charge_at(curve, -0.009) == pytest.approx(-0.009 * first)
    assert model_spice.charge_at(curve, -0.009) < 0


def test_charge_curves_take_the_sign_of_the_source_current():
    vdd = 1.8
    figures = {}
    for window, _, nodes in model_spice.charge_windows():
        for node in nodes:
            for step in range(1, model_spice.RAMP_STEPS + 1):
                volts = model_spice.RAMP_TOP * vdd * step / model_spice.RAMP_STEPS
                figures[f"q_{window}_{node}_{step}"] = -30e-15 * volts
            figures[f"i_{window}_{node}"] = -2e-9
    curves, leakage = model_spice.charge_curves(figures, vdd)
    assert model_spice.capacitance(curves["d0"]["gbl"], 0.0, 1.8) == pytest.approx(30e-15)
    assert leakage["d0"]["bl0"] == pytest.approx(2e-9)

    figures["q_d0_gbl_3"] = figures["q_d0_gbl_2"]
    with pytest.raises(BenchError, match="does not rise"):
        model_spice.charge_curves(figures, vdd)


# -----------------------------------------------------------------------------
# Netlist devices
# -----------------------------------------------------------------------------

GROUP = """* extracted
.subckt group_slice_g0 WL0 BL VSS
X22 cs1r VSS sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X94 gblr VSS sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X96 cs0d VSS sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X168 gbl VSS sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.6
X169 cs0r VSS sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X4 bl0 WL0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X13 VSS bl1 sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025
.ends
"""


def test_mim_capacitors_are_found_by_node():
    devices = model_spice.mim_devices(GROUP)
    assert devices["gbl"] == "l=3.5 w=3.6"
    assert sorted(devices) == sorted(model_spice.MIM_NODES)


def test_missing_or_doubled_mim_fails():
    with pytest.raises(BenchError, match="cs1r"):
        model_spice.mim_devices(GROUP.replace("X22 cs1r", "X22 other"))
    with pytest.raises(BenchError, match="two"):
        model_spice.mim_devices(GROUP.replace("X22 cs1r", "X22 gbl"))
    with pytest.raises(BenchError, match="no subcircuit"):
        model_spice.mim_devices(GROUP.replace("group_slice_g0", "other"))


def test_cells_are_found_on_the_bit_lines():
    present, absent = model_spice.cell_devices(GROUP)
    assert present.endswith("w=0.42 l=0.15")
    assert absent == "perim=1.8 area=0.2025"
    with pytest.raises(BenchError):
        model_spice.cell_devices(GROUP.replace("X13 VSS bl1", "X13 VSS other"))


# -----------------------------------------------------------------------------
# Reads and comparison
# -----------------------------------------------------------------------------

def test_column_reads_of_the_mixed_pattern():
    reads = model_bench.column_reads(read_contents("tests/cases/mixed_pattern.hex"))
    assert reads[:4] == [(12, 1, 15), (0, 0, 15), (1, 1, 1), (21, 0, 1)]
    assert len(reads) == 8
    assert {word & 3 for word, _, _ in reads} == {0, 1, 2, 3}


def test_sense_difference_takes_the_sign_of_the_value():
    assert model_bench.sense_difference(1, 1.15, 0.59) == pytest.approx(0.56)
    assert model_bench.sense_difference(0, 0.01, 0.59) == pytest.approx(0.58)


def test_worst_error_in_both_orders():
    assert model_bench.worst_error([0.50, 0.60], [0.52, 0.59]) == (pytest.approx(0.02), 0)
    assert model_bench.worst_error([0.60, 0.50], [0.59, 0.52]) == (pytest.approx(0.02), 1)
    assert model_bench.worst_error([0.50], [0.53])[0] == pytest.approx(0.03)


def test_worst_error_needs_paired_reads():
    with pytest.raises(BenchError):
        model_bench.worst_error([0.5, 0.6], [0.5])
    with pytest.raises(BenchError):
        model_bench.worst_error([], [])


MODEL_LINE = "read 0 word 12 bit 1 v_cs 1.141960 v_cs_ref 1.170170 gbl 1.146990 ref 0.596098 difference 0.546668"


def test_model_output_is_read():
    reads = model_bench.parse_model_output(MODEL_LINE + "\n$finish called\n", 1)
    assert reads[0]["word"] == 12
    assert reads[0]["bit"] == "1"
    assert reads[0]["gbl"] == pytest.approx(1.14699)
    assert reads[0]["ref"] == pytest.approx(0.596098)


def test_short_or_garbled_model_output_fails():
    with pytest.raises(BenchError, match="expected 2"):
        model_bench.parse_model_output(MODEL_LINE, 2)
    with pytest.raises(BenchError):
        model_bench.parse_model_output(MODEL_LINE.replace("1.146990", "x"), 1)
    with pytest.raises(BenchError):
        model_bench.parse_model_output(MODEL_LINE.replace(" ref 0.596098", ""), 1)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
