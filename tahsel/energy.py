# -----------------------------------------------------------------------------
# energy.py    Read energy of the CSBL and full-swing reads
# -----------------------------------------------------------------------------
"""python3 -m tahsel.energy RUNDIR [CONTENTS]

Reads RUNDIR/energy.raw, written by benches/energy.sp, and prints the energy
per read of both reads, the wake energy and the CSBL energy of each block as
'name = number'. Exits non-zero where a figure cannot be taken, where a read
returns a wrong bit, or where the blocks do not add up to the supply.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .contents import GROUPS, ContentsError, read_contents
from .rawfile import RawFileError, read_raw
from .waves import WaveError, average, crossings, nearest, sample, vector

CONTENTS = Path("tests/cases/mixed_pattern.hex")
SAMPLE_BEFORE_EDGE = 0.1e-9
SUM_TOLERANCE = 0.01

# -----------------------------------------------------------------------------
# Supply branches of the deck
# -----------------------------------------------------------------------------

# (source, supply node) of every block branch of the CSBL read
RAIL_BRANCHES = {
    "phase": "vphase",
    "decoder": "vdecoder",
    "select": "vselect",
    "share": "vshare",
    "reference": "vreference",
    "sense": "vsense",
    "latch": "vlatch",
}

# block of the datasheet: branches that make it up
CATEGORIES = {
    "share_reference": ("share", "reference"),
    "phase_gen": ("phase",),
    "decoder": ("decoder",),
    "sense_latch": ("sense", "latch", "driver"),
    "header_array": ("header", "select"),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class EnergyError(ValueError):
    """A run or a log does not hold what the energy figures need."""


def energy(time, power, start, stop):
    """Integral of power over [start, stop], in joules."""
    return average(time, power, start, stop) * (stop - start)


def drawn(raw, source):
    """Current that a 0 V source passes from its first node to its second."""
    return vector(raw, f"i({source})")


def branch_energies(raw, start, stop):
    """Energy of each supply branch of the CSBL read over [start, stop].

    The header's own energy is what enters its VDD pin less what it passes
    on to VDDG, so it holds the loss across the header as well as its gate
    and clamp drivers.
    """
    time = vector(raw, "time")
    vdd, vddg = vector(raw, "v(vdd)"), vector(raw, "v(vddg)")
    branches = {name: energy(time, vddg * drawn(raw, source), start, stop)
                for name, source in RAIL_BRANCHES.items()}
    rail = energy(time, vddg * drawn(raw, "vrail"), start, stop)
    header_pin = energy(time, vdd * drawn(raw, "vheader"), start, stop)
    branches["header"] = header_pin - rail
    branches["driver"] = energy(time, vdd * drawn(raw, "vdriver"), start, stop)
    supply = energy(time, vdd * -drawn(raw, "vsupply"), start, stop)
    return branches, rail, supply


def categories(branches):
    missing = {name for parts in CATEGORIES.values() for name in parts} - set(branches)
    if missing:
        raise EnergyError(f"no branch {', '.join(sorted(missing))}")
    return {name: sum(branches[part] for part in parts) for name, parts in CATEGORIES.items()}


def check_sum(blocks, supply, tolerance=SUM_TOLERANCE):
    """Error of the blocks' sum against the supply, as a fraction; fails past tolerance."""
    if supply <= 0:
        raise EnergyError(f"the supply delivered {supply:.4g} J, not a positive energy")
    error = (sum(blocks.values()) - supply) / supply
    if abs(error) > tolerance:
        raise EnergyError(f"the blocks add up to {sum(blocks.values()):.4g} J against "
                          f"{supply:.4g} J from the supply ({error:+.2%})")
    return error


# -----------------------------------------------------------------------------
# Reads and edges
# -----------------------------------------------------------------------------

def clock_edges(raw):
    """Measured rising CLK crossings, one for each edge of the plan inside the run."""
    time = vector(raw, "time")
    vdd = float(np.median(vector(raw, "v(vdd)")))
    rising = crossings(time, vector(raw, "v(clk)"), vdd / 2, "rise")
    count = int((time[-1] - stimulus.FIRST_EDGE - stimulus.PERIOD / 4) // stimulus.PERIOD) + 1
    return [nearest(rising, stimulus.edge(index), stimulus.PERIOD / 4) for index in range(count)]


def back_to_back(edges):
    """Reads of the plan that run back to back and end inside the run."""
    reads, _ = stimulus.plan()
    done = [read for read in reads if not read.interrupted and read.sense_edge + 1 < len(edges)]
    run = done[:1]
    for read in done[1:]:
        if read.sense_edge != run[-1].sense_edge + 2:
            break
        run.append(read)
    if len(run) < 2:
        raise EnergyError(f"{len(run)} complete reads in the run, at least two are needed")
    return run


def wrong_bits(raw, words, reads, edges, prefix):
    """Bits of DOUT (prefix 'dout' or 'doutf') that differ from the contents."""
    time = vector(raw, "time")
    half = float(np.median(vector(raw, "v(vdd)"))) / 2
    errors = 0
    for read in reads:
        at = edges[read.sense_edge + 1] - SAMPLE_BEFORE_EDGE
        for group in range(GROUPS):
            expected = (words[read.word] >> group) & 1
            got = sample(time, vector(raw, f"v({prefix}{group})"), at) > half
            errors += int(got != expected)
    return errors


def ones_share(words, reads):
    bits = [(words[read.word] >> group) & 1 for read in reads for group in range(GROUPS)]
    return sum(bits) / len(bits)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def measure(folder, contents=CONTENTS):
    words = read_contents(contents)
    raw = read_raw(Path(folder) / "energy.raw")
    time = vector(raw, "time")
    edges = clock_edges(raw)
    reads = back_to_back(edges)
    count = len(reads)
    start = edges[reads[0].sense_edge - 1]
    stop = edges[reads[-1].sense_edge + 1]

    figures = {"reads": count}
    figures["csbl_errors"] = wrong_bits(raw, words, reads, edges, "dout")
    figures["full_swing_errors"] = wrong_bits(raw, words, reads, edges, "doutf")
    figures["ones_pct"] = 100 * ones_share(words, reads)

    branches, rail, supply = branch_energies(raw, start, stop)
    blocks = categories(branches)
    error = check_sum(blocks, supply)
    rail_sum = sum(branches[name] for name in RAIL_BRANCHES)
    check_sum({"rail": rail_sum}, rail)
    full = energy(time, vector(raw, "v(vddf)") * -drawn(raw, "vfull"), start, stop)

    figures["csbl_pj"] = supply / count * 1e12
    figures["full_swing_pj"] = full / count * 1e12
    for name, value in blocks.items():
        figures[f"{name}_pj"] = value / count * 1e12
    figures["block_sum_error_pct"] = 100 * error

    vddgf = vector(raw, "v(vddgf)")
    for name in ("control", "decoder", "column"):
        part = energy(time, vddgf * drawn(raw, f"v{name}_full"), start, stop)
        figures[f"full_swing_{name}_pj"] = part / count * 1e12

    wake_start = edges[stimulus.WAKE_EDGE]
    vdd = vector(raw, "v(vdd)")
    figures["wake_pj"] = energy(time, vdd * -drawn(raw, "vsupply"), wake_start, start) * 1e12
    figures["full_swing_wake_pj"] = energy(time, vector(raw, "v(vddf)") * -drawn(raw, "vfull"),
                                           wake_start, start) * 1e12
    sequencer = energy(time, vector(raw, "v(vdd)") * -drawn(raw, "vsequencer"), start, stop)
    figures["sequencer_pj"] = sequencer / count * 1e12
    figures["sequencer_wake_pj"] = energy(time, vdd * -drawn(raw, "vsequencer"), wake_start, start) * 1e12
    figures["window_ns"] = (stop - start) * 1e9
    figures["vdd_v"] = float(np.median(vdd))
    return figures


def read_figures(path):
    """{name: value} of every 'name = number' line of a log; fails on none."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise EnergyError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise EnergyError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    if not figures:
        raise EnergyError(f"{path}: no figures")
    return figures


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        figures = measure(*argv)
    except (ContentsError, RawFileError, WaveError, EnergyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: energies are supply energy over the back-to-back reads divided by their count, leakage included")
    print("note: the sequencer has a supply of its own and drives both reads; its energy is in neither read figure")
    if figures["csbl_errors"] or figures["full_swing_errors"]:
        print("error: a read returned a wrong bit, so its energy does not stand", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
