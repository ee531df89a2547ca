# -----------------------------------------------------------------------------
# test_crossings.py    Table of the corner-crossing runs
# -----------------------------------------------------------------------------

import math

import pytest

from tahsel import crossings
from tahsel.crossings import CrossingError

BOUNDS = {"misreads": (-math.inf, 0), "t_sense_ns": (-math.inf, 10), "i_gated_na": (-math.inf, 500),
          "margin_one_mv": (120, math.inf)}
COLUMN = ("column {case}: misreads=0, t_sense_ns={delay}, margin_one_mv=480.5, margin_zero_mv=510, "
          "share_spread_mv=0.02\nexit status 0\n")


def write(folder, name, text):
    (folder / name).write_text(text)


def test_limits_leave_out_sigma_and_supply_rows():
    bounds = crossings.limits()
    assert bounds["i_gated_na"] == (-math.inf, 500)
    assert bounds["misreads"] == (-math.inf, 0)
    # the offset row is a sigma over samples; the read bench's margin rows hold
    assert "offset_mv" not in bounds
    assert bounds["margin_one_mv"] == (120, math.inf)


def test_figures_of_a_clean_run(tmp_path):
    write(tmp_path, "column.ss_hot_low.log", "noise\n" + COLUMN.format(case="ss_hot_low", delay=7.25))
    bench, case, figures, problem = crossings.parse(tmp_path / "column.ss_hot_low.log")
    assert (bench, case, problem) == ("column", "ss_hot_low", None)
    assert figures["t_sense_ns"] == 7.25 and figures["margin_one_mv"] == 480.5


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_each_miss_is_named_whatever_the_order(tmp_path, order):
    slow, fast = order
    write(tmp_path, f"column.{slow}.log", COLUMN.format(case=slow, delay=12.5))
    write(tmp_path, f"column.{fast}.log", COLUMN.format(case=fast, delay=3.5))
    text = crossings.table(tmp_path, BOUNDS)
    lines = {line.split()[0]: line for line in text.splitlines() if line[:2] in ("a ", "b ")}
    assert lines[slow].endswith("missed t_sense_ns 12.5 (at most 10)")
    assert lines[fast].endswith("pass")


def test_a_minimum_is_judged_too(tmp_path):
    write(tmp_path, "column.tt.log", COLUMN.format(case="tt", delay=3).replace("480.5", "119.5"))
    assert "missed margin_one_mv 119.5 (at least 120)" in crossings.table(tmp_path, BOUNDS)


def test_hold_misses_are_judged(tmp_path):
    bounds = crossings.limits()
    assert bounds["misses"] == (-math.inf, 0)
    write(tmp_path, "sequencer_hold.ff_cold_high.log", "sequencer_hold ff_cold_high: miss_1=0, misses=0\nexit status 0\n")
    write(tmp_path, "sequencer_hold.ss_hot_low.log", "sequencer_hold ss_hot_low: miss_1=1, misses=8\nexit status 0\n")
    lines = crossings.table(tmp_path, bounds).splitlines()
    assert next(line for line in lines if line.startswith("ff_cold_high")).endswith("pass")
    assert next(line for line in lines if line.startswith("ss_hot_low")).endswith("missed misses 8 (at most 0)")


def test_failed_run_is_recorded(tmp_path):
    write(tmp_path, "powerdown.fast.log", "powerdown fast: ngspice: error: standby current 1E-09 A is below the "
                                          "header current 2E-09 A; see run.log\nexit status 1\n")
    text = crossings.table(tmp_path, BOUNDS)
    assert "failed: no i_gated_na, i_standby_na, vddg_slope_mv_us: ngspice: error: standby current" in text


def test_unfinished_or_garbled_logs_fail(tmp_path):
    write(tmp_path, "sa_offset.tt.log", "sa_offset tt: offset_mv=1.5\n")
    assert "did not finish" in crossings.parse(tmp_path / "sa_offset.tt.log")[3]
    write(tmp_path, "sa_offset.tt.log", "Traceback\nexit status 2\n")
    assert "no result line" in crossings.parse(tmp_path / "sa_offset.tt.log")[3]
    write(tmp_path, "sa_offset.tt.log", "sa_offset tt: offset_mv=garbage\nexit status 0\n")
    assert "no offset_mv" in crossings.parse(tmp_path / "sa_offset.tt.log")[3]
    write(tmp_path, "model.tt.log", "model tt: x=1\nexit status 0\n")
    with pytest.raises(CrossingError):
        crossings.parse(tmp_path / "model.tt.log")


def test_no_logs_fail(tmp_path):
    with pytest.raises(CrossingError):
        crossings.table(tmp_path, BOUNDS)
    assert crossings.main([str(tmp_path)]) == 1


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CrossingError):
        crossings.limits([tmp_path / "none.toml"])
