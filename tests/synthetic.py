# -----------------------------------------------------------------------------
# synthetic.py    Known-answer waveforms of the read bench
# -----------------------------------------------------------------------------

import numpy as np

from tahsel import stimulus

VDD = 1.8
STEP = 50e-12
RAMP = 100e-12
NAMES = ["time", "v(clk)", "v(pd)", "v(vdd)", "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)",
         "v(xdut.preb)", "v(xdut.share)", "v(xdut.split)", "v(xdut.sae)"]
NAMES += [f"v(xdut.xg{group}.gbl)" for group in range(4)] + [f"v(xdut.xg{group}.cs0r)" for group in range(4)]
NAMES += ["vsupply#branch"]


class Level:
    """A logic waveform built from steps with short ramps."""

    def __init__(self, start=0.0):
        self.points = [(0.0, start)]

    def to(self, time, value):
        last = self.points[-1][1]
        self.points += [(time, last), (time + RAMP, value)]

    def pulse(self, start, stop, high=VDD):
        self.to(start, high)
        self.to(stop, 0.0)

    def on(self, time):
        times, values = zip(*self.points)
        return np.interp(time, times, values)


def waveforms(words, delay=2e-9, delays=None, flipped=(), margins=None, references=None, high=(),
              cleared=True, current=-100e-6):
    """Raw vectors of an ideal read of every planned word.

    delays maps a read index to its own sense delay, flipped holds (read index,
    group) pairs whose output is wrong, margins maps (read index, group) to the
    sense difference at SAE in volts, and references maps (read index, group)
    to REF in volts. high holds (group, start, stop) spans where DOUT is forced
    high, and cleared=False leaves DOUT as it was when PD cuts the read short.
    """
    delays, margins, references = delays or {}, margins or {}, references or {}
    reads, wakes = stimulus.plan()
    time = np.arange(0, stimulus.stop_time() + STEP / 2, STEP)
    clock = Level()
    for index in range(stimulus.STOP_EDGE + 1):
        clock.pulse(stimulus.edge(index) - RAMP / 2, stimulus.edge(index) + stimulus.PERIOD / 2 - RAMP / 2)
    pd = Level(VDD)
    pd.to(wakes[0].pd_fall, 0.0)
    interrupted = next(read for read in reads if read.interrupted)
    down = stimulus.power_down_time(interrupted)
    pd.to(down, VDD)
    pd.to(wakes[1].pd_fall, 0.0)

    outputs = [Level() for _ in range(4)]
    gbl = [Level() for _ in range(4)]
    reference = [Level() for _ in range(4)]
    pre, share, split, sae = Level(), Level(), Level(), Level()
    for index, read in enumerate(reads):
        first, sense = stimulus.edge(read.sense_edge - 1), stimulus.edge(read.sense_edge)
        if read.interrupted:
            pre.pulse(first + 1e-9, first + 9.5e-9)
            share.pulse(first + 10.5e-9, down)
            for output in outputs if cleared else ():
                output.to(down, 0.0)
            continue
        pre.pulse(first + 1e-9, first + 9.5e-9)
        share.pulse(first + 10.5e-9, sense)
        split.pulse(sense + 0.8e-9, sense + 9.5e-9)
        sae.pulse(sense + 2e-9, sense + 9.5e-9)
        for group in range(4):
            value = (words[read.word] >> group) & 1
            if (index, group) in flipped:
                value = 1 - value
            outputs[group].to(sense + delays.get(index, delay), VDD * value)
            difference = margins.get((index, group), 0.45 if value else 0.43)
            reference[group].to(first, references.get((index, group), 0.45))
            gbl[group].to(first, 0.45 + difference if value else 0.45 - difference)

    columns = [time, clock.on(time), pd.on(time), np.full_like(time, VDD)]
    douts = [output.on(time) for output in outputs]
    for group, start, stop in high:
        douts[group][(time >= start) & (time < stop)] = VDD
    columns += douts
    columns.append(VDD - pre.on(time))
    columns += [wave.on(time) for wave in (share, split, sae)]
    columns += [wave.on(time) for wave in gbl] + [wave.on(time) for wave in reference]
    columns.append(np.full_like(time, current))
    return np.column_stack(columns)


def write_raw(path, rows, names=NAMES):
    header = ["Title: synthetic read", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
