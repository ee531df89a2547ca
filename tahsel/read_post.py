# -----------------------------------------------------------------------------
# read_post.py    Figures of the read bench from its waveforms
# -----------------------------------------------------------------------------
"""python3 -m tahsel.read_post RUNDIR [CONTENTS]

Reads RUNDIR/read.raw, written by benches/read.sp, and prints the read
figures as 'name = number'. Exits non-zero where a figure cannot be taken.
"""

import math
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .contents import GROUPS, ContentsError, read_contents
from .rawfile import RawFileError, read_raw
from .waves import WaveError, average, crossings, first_after, last_before, nearest, sample, vector

CONTENTS = Path("tests/cases/mixed_pattern.hex")
SAMPLE_BEFORE_EDGE = 0.1e-9


class Waveforms:
    def __init__(self, raw):
        self.raw = raw
        self.time = vector(raw, "time")
        self.vdd = float(np.median(vector(raw, "vdd")))
        self.half = self.vdd / 2

    def __call__(self, name):
        return vector(self.raw, name)

    def edges(self, name, direction):
        return crossings(self.time, self(name), self.half, direction)


def clock_edges(waves):
    """Measured rising CLK crossings, one for each edge of the plan."""
    rising = waves.edges("clk", "rise")
    # An edge at the very end of the run may be cut off, so it is not counted.
    count = int((waves.time[-1] - stimulus.FIRST_EDGE - stimulus.PERIOD / 4) // stimulus.PERIOD) + 1
    return [nearest(rising, stimulus.edge(index), stimulus.PERIOD / 4) for index in range(count)]


def read_checks(waves, words, reads, edges):
    """Errors, sense delays, margins and the reference error over the reads."""
    period = stimulus.PERIOD
    sae = waves.edges("xdut.sae", "rise")
    errors, delays, ones, zeros, centring = 0, [], [], [], []
    for read in reads:
        sense = edges[read.sense_edge]
        fire = first_after(sae, sense, sense + period / 2)
        if fire is None:
            raise WaveError(f"SAE never fired after the sense edge at {sense * 1e9:.2f} ns")
        for group in range(GROUPS):
            expected = (words[read.word] >> group) & 1
            dout = waves(f"dout{group}")
            got = sample(waves.time, dout, sense + period - SAMPLE_BEFORE_EDGE) > waves.half
            errors += got != expected

            before = sample(waves.time, dout, sense) > waves.half
            if got == expected and before != expected:
                direction = "rise" if expected else "fall"
                settled = last_before(crossings(waves.time, dout, waves.half, direction), sense, sense + period)
                delays.append(settled - sense)

            data = sample(waves.time, waves(f"xdut.xg{group}.gbl"), fire)
            reference = sample(waves.time, waves(f"xdut.xg{group}.cs0r"), fire)
            (ones if expected else zeros).append(data - reference if expected else reference - data)

            # On a 1 read GBL holds V_CS, and REF should be half of it.
            if expected:
                if data <= 0:
                    raise WaveError(f"GBL of group {group} is at {data:.3f} V on the 1 read of word {read.word}")
                centring.append(abs(reference / (data / 2) - 1))
    if not delays:
        raise WaveError("no output changed in the expected direction, so no sense delay was seen")
    if not ones or not zeros:
        raise WaveError("the reads hold no 1 or no 0, so a margin is missing")
    return errors, max(delays), min(ones), min(zeros), max(centring)


def wake_checks(waves, words, wakes, edges):
    """Clocks from each wake edge to valid data, and the time from the PD pin.

    DOUT must stay low from the wake edge, through the clamp release, to the
    first sense edge, and every bit of the first read that holds a 1 must then
    rise, so the figures time a real transition.
    """
    results = []
    for wake in wakes:
        start = edges[wake.wake_edge]
        sense = edges[wake.first_read.sense_edge]
        where = f"the first read after the wake edge at {start * 1e9:.1f} ns"
        word = words[wake.first_read.word]
        if not word:
            raise WaveError(f"{where} reads word {wake.first_read.word}, which holds no 1, so no DOUT can rise")

        valid = sense
        for group in range(GROUPS):
            expected = (word >> group) & 1
            dout = waves(f"dout{group}")
            waiting = (waves.time >= start) & (waves.time <= sense)
            if not waiting.any() or dout[waiting].max() > waves.half:
                raise WaveError(f"DOUT{group} is not low from the wake edge to {where}")
            if (sample(waves.time, dout, sense + stimulus.PERIOD - SAMPLE_BEFORE_EDGE) > waves.half) != expected:
                raise WaveError(f"{where} is wrong")
            if expected:
                rise = last_before(crossings(waves.time, dout, waves.half, "rise"), sense, sense + stimulus.PERIOD)
                if rise is None:
                    raise WaveError(f"DOUT{group} never rises in {where}")
                valid = max(valid, rise)
        clocks = math.ceil((valid - start) / stimulus.PERIOD - 1e-6)
        results.append((clocks, valid - wake.pd_fall))
    return results


def phase_checks(waves, reads, edges):
    """Smallest phase gaps, and the phase pulses counted over the run."""
    pre_fall = waves.edges("xdut.preb", "rise")
    share_rise, share_fall = waves.edges("xdut.share", "rise"), waves.edges("xdut.share", "fall")
    split_rise = waves.edges("xdut.split", "rise")
    sae_rise = waves.edges("xdut.sae", "rise")
    gaps = {"gap_pre_share_ns": [], "gap_share_split_ns": [], "gap_split_sae_ns": []}
    for read in reads:
        first = edges[read.sense_edge - 1]
        sense = edges[read.sense_edge]
        share_on = first_after(share_rise, first, sense)
        pre_off = last_before(pre_fall, first, share_on if share_on else sense)
        share_off = first_after(share_fall, share_on if share_on else first, sense + stimulus.PERIOD / 2)
        split_on = first_after(split_rise, sense - stimulus.PERIOD / 2, sense + stimulus.PERIOD / 2)
        sae_on = first_after(sae_rise, sense, sense + stimulus.PERIOD / 2)
        if None in (share_on, pre_off, share_off, split_on, sae_on):
            raise WaveError(f"a phase is missing in the read of word {read.word} at {sense * 1e9:.1f} ns")
        gaps["gap_pre_share_ns"].append(share_on - pre_off)
        gaps["gap_share_split_ns"].append(split_on - share_off)
        gaps["gap_split_sae_ns"].append(sae_on - split_on)
    figures = {name: min(values) * 1e9 for name, values in gaps.items()}
    figures["pre_pulses"] = waves.edges("xdut.preb", "fall").size
    figures["sae_pulses"] = sae_rise.size
    figures["reads"] = len(reads)
    return figures


def power(waves, reads, edges):
    """Mean supply power while reading back to back."""
    start = edges[reads[0].sense_edge - 1]
    stop = edges[reads[0].sense_edge - 1 + 2 * (len(reads) - 1)]
    current = -waves("vsupply")
    return average(waves.time, current * waves("vdd"), start, stop)


def measure(folder, contents=CONTENTS):
    words = read_contents(contents)
    waves = Waveforms(read_raw(Path(folder) / "read.raw"))
    reads, wakes = stimulus.plan()
    edges = clock_edges(waves)
    if len(edges) <= max(read.sense_edge for read in reads) + 1:
        raise WaveError("the run ends before the last read is out")

    # The read that PD cuts short returns nothing and is left out.
    checked = [read for read in reads if not read.interrupted]
    back_to_back = [read for read in checked if read.sense_edge < wakes[1].wake_edge]

    errors, delay, one, zero, centring = read_checks(waves, words, checked, edges)
    figures = {"errors": errors, "t_sense_ns": delay * 1e9, "margin_one_mv": one * 1e3, "margin_zero_mv": zero * 1e3}
    figures["ref_error_pct"] = centring * 100
    woken = wake_checks(waves, words, wakes, edges)
    figures["wake_clocks"] = max(clocks for clocks, _ in woken)
    figures["pd_to_data_before_edge_ns"] = woken[0][1] * 1e9
    figures["pd_to_data_after_edge_ns"] = woken[1][1] * 1e9
    figures["power_uw"] = power(waves, back_to_back, edges) * 1e6
    figures.update(phase_checks(waves, checked, edges))
    figures["reads_started"] = len(reads)
    return figures


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        figures = measure(*argv)
    except (ContentsError, RawFileError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: power_uw is the macro's transistors; the sequencer runs as logic in d_cosim and draws no supply current")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
