# -----------------------------------------------------------------------------
# test_logic_bench.py    Logic bench wrapper and its benches
# -----------------------------------------------------------------------------

import pytest

from tahsel.logic_bench import SOURCES, BenchError, parse_figures, run_bench

RTL = "rtl/tahsel_sequencer.sv"
NAMES = ["failures", "reads", "wake_clocks"]


# ---------------------------------------------------------------- parser
def test_figures_known_answer():
    text = "FAIL 10 ps: x\nreads = 163\nwake_clocks = 4\nfailures = 2\nlogic bench done\n"
    assert parse_figures(text, NAMES, "logic bench done") == {"failures": 2, "reads": 163, "wake_clocks": 4}


def test_bench_that_stops_early_fails():
    with pytest.raises(BenchError, match="stopped"):
        parse_figures("reads = 163\nwake_clocks = 4\nfailures = 0\n", NAMES, "logic bench done")


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="failures"):
        parse_figures("reads = 163\nwake_clocks = 4\nlogic bench done\n", NAMES, "logic bench done")


@pytest.mark.parametrize("value", ["x", "0.5", "", "1e3"])
def test_garbled_figure_fails(value):
    text = f"reads = 163\nwake_clocks = 4\nfailures = {value}\nlogic bench done\n"
    with pytest.raises(BenchError):
        parse_figures(text, NAMES, "logic bench done")


def test_figure_printed_twice_fails():
    text = "reads = 1\nwake_clocks = 4\nfailures = 0\nfailures = 3\nlogic bench done\n"
    with pytest.raises(BenchError, match="twice"):
        parse_figures(text, NAMES, "logic bench done")


# ---------------------------------------------------------------- benches
def mutated(tmp_path, old, new):
    text = open(RTL).read()
    assert text.count(old) == 1
    path = tmp_path / "tahsel_sequencer.sv"
    path.write_text(text.replace(old, new))
    return [str(path)] + SOURCES[1:]


def test_sequencer_passes(tmp_path):
    figures = run_bench("logic", tmp_path)
    assert figures["failures"] == 0
    assert figures["wake_clocks"] == 4
    assert figures["reads"] > 128
    assert run_bench("reset", tmp_path) == {"unknown_outputs": 0}


def test_dropped_wake_clock_is_caught(tmp_path):
    sources = mutated(tmp_path, "clamp  <= ~hdr_on;", "clamp  <= 1'b0;")
    figures = run_bench("logic", tmp_path, sources)
    assert figures["failures"] > 0
    assert figures["wake_clocks"] == 3


def test_falling_edge_copy_on_rising_edge_is_caught(tmp_path):
    sources = mutated(tmp_path, "always_ff @(negedge clk_gated or posedge reset)",
                      "always_ff @(posedge clk_gated or posedge reset)")
    assert run_bench("logic", tmp_path, sources)["failures"] > 0


def test_reset_on_pd_edge_alone_leaves_outputs_unknown(tmp_path):
    # PD straight into the flops gives no edge when it is high from time zero
    sources = mutated(tmp_path, "always_comb reset = pd;", "assign reset = pd;")
    assert run_bench("reset", tmp_path, sources) == {"unknown_outputs": 12}


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog"):
        run_bench("logic", tmp_path, [str(tmp_path / "missing.sv")] + SOURCES[1:])
