# -----------------------------------------------------------------------------
# flow_figures.py    OpenROAD flow of the sequencer and its figures
# -----------------------------------------------------------------------------
"""Run the stock OpenROAD flow on the sequencer, or read the reports of a run.

    python3 -m tahsel.flow_figures run WORK_DIR
    python3 -m tahsel.flow_figures report WORK_DIR

Prints route_violations and the worst set-up and hold slack at the slow and
fast libraries. Exits non-zero when the flow fails or a report is missing or
unreadable.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "tahsel_sequencer.sdc"
SLACK_SCRIPT = ROOT / "flow" / "report_slack.tcl"
RUN = Path("sky130hd") / "tahsel_sequencer" / "base"
FLOW_TIMEOUT_S = 1800
CORES = os.environ.get("TAHSEL_FLOW_CORES", "2")

SLACK_FIGURES = {
    ("setup", "slow"): "setup_slack_slow_ns",
    ("hold", "slow"): "hold_slack_slow_ns",
    ("setup", "fast"): "setup_slack_fast_ns",
    ("hold", "fast"): "hold_slack_fast_ns",
}


class FlowError(RuntimeError):
    """The flow failed, or a report is missing or unreadable."""


# ---------------------------------------------------------------- parsers
def parse_route_violations(route_log, drc_report):
    """Violations left after the last detailed-routing iteration.

    The log's last count must agree with the entries of the DRC report.
    """
    counts = re.findall(r"Number of violations = (\S+?)\.?$", route_log, re.MULTILINE)
    if not counts:
        raise FlowError("the routing log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unreadable violation count '{counts[-1]}'")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != violations:
        raise FlowError(f"the routing log counts {violations} violations, the DRC report lists {listed}")
    return violations


def parse_slack(text):
    """Lines 'slack setup|hold slow|fast VALUE', each exactly once."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or (fields[1], fields[2]) not in SLACK_FIGURES:
            raise FlowError(f"unreadable slack line '{line}'")
        name = SLACK_FIGURES[(fields[1], fields[2])]
        if name in figures:
            raise FlowError(f"{name} reported twice")
        try:
            value = float(fields[3])
        except ValueError:
            raise FlowError(f"unreadable slack line '{line}'") from None
        if value != value or abs(value) > 1e3:
            raise FlowError(f"{name} = {fields[3]}: no constrained path")
        figures[name] = value
    missing = [name for name in SLACK_FIGURES.values() if name not in figures]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    return figures


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def report(work):
    work = Path(work)
    figures = {
        "route_violations": parse_route_violations(
            read(work / "logs" / RUN / "5_2_route.log"),
            read(work / "reports" / RUN / "5_route_drc.rpt")),
    }
    figures.update(parse_slack(read(work / "slack.rpt")))
    return figures


# ---------------------------------------------------------------- flow
def call(command, log, env):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, timeout=FLOW_TIMEOUT_S)
        except FileNotFoundError as error:
            raise FlowError(f"{error.strerror}: {command[0]}") from None
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]}: no end after {FLOW_TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run(work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Yosys's abc hangs under a long TMPDIR. The flow's make must not inherit
    # the flags and job server of a make that runs this script.
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    call(["make", "-C", str(work), "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
          f"WORK_HOME={work}", f"NUM_CORES={CORES}"], work / "flow.log", env)

    env.update(TAHSEL_RESULTS=str(work / "results" / RUN), TAHSEL_SDC=str(SDC))
    call(["openroad", "-exit", "-no_init", str(SLACK_SCRIPT)], work / "slack.rpt", env)
    return report(work)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("run", "report"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        figures = run(argv[2]) if argv[1] == "run" else report(argv[2])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
