# -----------------------------------------------------------------------------
# test_model.py    Read model equations and sequence checks in Icarus
# -----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from tahsel import model_bench

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/tahsel_read_model.sv"
RUNNER = ROOT / "model/tahsel_model_run.sv"
CONTENTS = ROOT / "tests/cases/mixed_pattern.hex"

# Round figures that a hand calculation can follow. C_A = 30 fF at 1.8 V,
# C_B = 20 fF at 1.0 V and Cbl = 10 fF give V_CS = 74 fC / 60 fF.
PARAMETERS = {
    "v_col": 1.8, "v_s0": 1.0, "v_col_r": 1.8, "v_s0_r": 1.0, "v_s1_r": 0.0,
    "c_col": 20, "c_gbl": 10, "c_s0": 20, "c_s0_load": 0, "c_cell": 0,
    "c_col_r": 20, "c_gbl_r": 10, "c_s0_r": 20, "c_s0_r_load": 0, "c_s0_r_split": 0, "c_bl_r": 10,
    "c_s1_r": 20, "c_s1_r_load": 20,
    "r_zero": 1.0, "i_off": 0, "offset": 0, "t_sense": 3,
}
for column in range(4):
    PARAMETERS.update({f"c_bl_{column}": 10, f"q_share_d_{column}": 0, f"q_end_one_{column}": 0,
                       f"q_end_zero_{column}": 0, f"q_share_r_{column}": 0, f"q_end_r_{column}": 0,
                       f"q_split_{column}": 0, f"q_ref_zero_{column}": 0})

V_CS = 74 / 60
REF = V_CS * 20 / 60


def run_model(tmp_path, parameters, words, extra=()):
    (tmp_path / "params.txt").write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))
    (tmp_path / "reads.txt").write_text("".join(f"{word}\n" for word in words))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "run.vvp"), str(MODEL), str(RUNNER), *extra],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "run.vvp"), f"+contents={CONTENTS}",
                          f"+model_params={tmp_path / 'params.txt'}", f"+reads={tmp_path / 'reads.txt'}"],
                         capture_output=True, text=True, cwd=ROOT)
    return run


def test_shared_level_and_reference_follow_the_equation(tmp_path):
    run = run_model(tmp_path, PARAMETERS, [12, 0])
    assert run.returncode == 0, run.stdout
    one, zero = model_bench.parse_model_output(run.stdout, 2)
    assert one["v_cs"] == pytest.approx(V_CS, abs=1e-6)
    assert one["v_cs_ref"] == pytest.approx(V_CS, abs=1e-6)
    assert one["gbl"] == pytest.approx(V_CS, abs=1e-6)
    assert one["ref"] == pytest.approx(REF, abs=1e-6)
    assert one["bit"] == "1"
    assert zero["gbl"] == pytest.approx(0.0, abs=1e-6)
    assert zero["bit"] == "0"


def test_switch_charge_and_offset_move_the_levels(tmp_path):
    parameters = dict(PARAMETERS, q_share_d_0=-6, q_end_one_0=3, q_split_0=-12, offset=0.05)
    run = run_model(tmp_path, parameters, [12])
    one, = model_bench.parse_model_output(run.stdout, 1)
    assert one["v_cs"] == pytest.approx(68 / 60, abs=1e-6)
    assert one["gbl"] == pytest.approx(68 / 60 + 3 / 30, abs=1e-6)
    assert one["ref"] == pytest.approx(REF - 12 / 60, abs=1e-6)
    assert one["difference"] == pytest.approx(one["gbl"] - one["ref"] - 0.05, abs=1e-6)


def test_unknown_parameter_stops_the_model(tmp_path):
    run = run_model(tmp_path, dict(PARAMETERS, c_nokit=1), [12])
    assert "unknown parameter c_nokit" in run.stdout


SEQUENCE_BENCH = """
`timescale 1ns / 1ps
module sequence_bench;
    logic clk = 0, hdr_on = 1, clamp = 0, rd1 = 0, rd1n = 0, rd2 = 0, rd2n = 0;
    logic [5:0] ra = 6'd12;
    wire [3:0] dout;
    tahsel_read_model model (.clk(clk), .hdr_on(hdr_on), .clamp(clamp), .rd1(rd1), .rd1n(rd1n),
                             .rd2(rd2), .rd2n(rd2n), .ra(ra), .dout(dout));
    initial begin
        // sense with no precharge or share
        #1 rd2 = 1;
        #1 clk = 1;
        #9 $display("no_precharge %b", dout);
        clk = 0; rd2 = 0;
        // whole read with the row address changed after precharge
        #10 rd1 = 1; clk = 1;
        #5 ra = 6'd16;
        #5 clk = 0;
        #1 rd1n = 1;
        #9 clk = 1; rd1 = 0; rd2 = 1;
        #9 $display("moved_address %b", dout);
        // clamps on
        clamp = 1;
        #1 $display("clamped %b", dout);
        $finish;
    end
endmodule
"""


def test_broken_sequence_gives_unknown_bits(tmp_path):
    bench = tmp_path / "sequence_bench.sv"
    bench.write_text(SEQUENCE_BENCH)
    build = subprocess.run(["iverilog", "-g2012", "-s", "sequence_bench", "-o", str(tmp_path / "sequence.vvp"),
                            str(MODEL), str(bench)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sequence.vvp"), f"+contents={CONTENTS}"],
                         capture_output=True, text=True, cwd=ROOT)
    lines = dict(line.split() for line in run.stdout.splitlines() if line.count(" ") == 1)
    assert lines["no_precharge"] == "xxxx"
    assert lines["moved_address"] == "xxxx"
    assert lines["clamped"] == "0000"


def test_sequencer_reads_every_word(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(ROOT / "rtl/tahsel_sequencer.sv"),
                            str(MODEL), str(ROOT / "model/tahsel_read_model_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+contents={CONTENTS}"],
                         capture_output=True, text=True, cwd=ROOT)
    assert "wrong_words = 0" in run.stdout
    assert "unknown_words = 0" in run.stdout


def test_margin_spread_follows_the_offset(tmp_path):
    (tmp_path / "params.txt").write_text("".join(f"{name} {value}\n" for name, value in PARAMETERS.items()))
    (tmp_path / "spreads.txt").write_text("offset 0.007\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "margin.vvp"), str(MODEL),
                            str(ROOT / "model/tahsel_model_margin.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "margin.vvp"), f"+contents={CONTENTS}",
                          f"+model_params={tmp_path / 'params.txt'}", f"+spreads={tmp_path / 'spreads.txt'}",
                          "+draws=4000", "+seed=5"], capture_output=True, text=True, cwd=ROOT)
    found = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(found["one_mean_mv"]) == pytest.approx((V_CS - REF) * 1e3, abs=0.5)
    assert float(found["one_sigma_mv"]) == pytest.approx(7.0, rel=0.05)
    assert float(found["zero_mean_mv"]) == pytest.approx(REF * 1e3, abs=0.5)
    assert float(found["zero_worst_mv"]) < float(found["zero_mean_mv"]) - 3 * 7.0


def test_energy_table_of_known_capacitances(tmp_path):
    (tmp_path / "params.txt").write_text("".join(f"{name} {value}\n" for name, value in PARAMETERS.items()))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "energy.vvp"), str(MODEL),
                            str(ROOT / "model/tahsel_model_energy.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "energy.vvp"), f"+contents={CONTENTS}",
                          f"+model_params={tmp_path / 'params.txt'}", "+vdd=1.8"], capture_output=True, text=True,
                         cwd=ROOT)
    rows = {int(line.split()[0]): [float(value) for value in line.split()[1:]]
            for line in run.stdout.splitlines() if line[:1].isdigit()}
    # 16 rows: Cbl = 10 fF, V_CS = 74/60 V
    line, v_cs, csbl, full, _ = rows[16]
    assert line == pytest.approx(10.0)
    assert v_cs == pytest.approx(V_CS, abs=1e-4)
    assert csbl == pytest.approx(1.8 * (30 * (1.8 - V_CS) + 20 + 30 * 1.8 + 20) / 2, abs=0.01)
    assert full == pytest.approx(10 * 1.8 * 1.8 / 2, abs=0.01)
    assert rows[2048][0] == pytest.approx(1280.0)
    assert "crossing_rows = 128" in run.stdout
