# -----------------------------------------------------------------------------
# test_flow_figures.py    Reports of the sequencer's OpenROAD flow
# -----------------------------------------------------------------------------

import pytest

from tahsel.flow_figures import FlowError, parse_route_violations, parse_slack, report

SLACK = """OpenROAD 26Q2
slack setup slow 0.0564
slack hold slow -0.6484
slack setup fast 1.6382
slack hold fast 0.2481
Startpoint: RD (input port clocked by clk)
           -0.65   slack (VIOLATED)
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""


# ---------------------------------------------------------------- slack
def test_slack_known_answer():
    assert parse_slack(SLACK) == {
        "setup_slack_slow_ns": 0.0564,
        "hold_slack_slow_ns": -0.6484,
        "setup_slack_fast_ns": 1.6382,
        "hold_slack_fast_ns": 0.2481,
    }


def test_slack_corners_and_checks_are_not_swapped():
    figures = parse_slack(SLACK.replace("hold slow", "hold xxxx").replace("setup fast", "hold slow")
                          .replace("hold xxxx", "setup fast"))
    assert figures["hold_slack_slow_ns"] == 1.6382
    assert figures["setup_slack_fast_ns"] == -0.6484


def test_missing_slack_fails():
    with pytest.raises(FlowError, match="hold_slack_fast_ns"):
        parse_slack(SLACK.replace("slack hold fast 0.2481\n", ""))


@pytest.mark.parametrize("line", ["slack hold fast", "slack hold fast abc", "slack hold typ 0.1",
                                  "slack hold fast 1e30", "slack hold fast nan"])
def test_garbled_slack_fails(line):
    with pytest.raises(FlowError):
        parse_slack(SLACK.replace("slack hold fast 0.2481", line))


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        parse_slack(SLACK + "slack setup slow 3.0\n")


# ---------------------------------------------------------------- routing
@pytest.mark.parametrize("last", [0, 3])
def test_route_violations_take_the_last_iteration(last):
    # the first iteration counts 4, so the last one is taken in both orders
    assert parse_route_violations(ROUTE_LOG.format(last=last), DRC_ENTRY * last) == last


def test_route_count_against_drc_report():
    with pytest.raises(FlowError, match="DRC report"):
        parse_route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)
    with pytest.raises(FlowError, match="DRC report"):
        parse_route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY)


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        parse_route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        report(tmp_path)
