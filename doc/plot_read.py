# -----------------------------------------------------------------------------
# plot_read.py    Read waveform picture for the datasheet
# -----------------------------------------------------------------------------
"""python3 doc/plot_read.py READ.raw PICTURE.png [START_NS STOP_NS]"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tahsel.rawfile import read_raw  # noqa: E402
from tahsel.waves import vector  # noqa: E402

PANELS = [
    ("pins", [("v(clk)", "CLK"), ("v(pd)", "PD")]),
    ("phases", [("v(xdut.preb)", "PREB"), ("v(xdut.share)", "SHARE"),
                ("v(xdut.split)", "SPLIT"), ("v(xdut.sae)", "SAE")]),
    ("group 0", [("v(xdut.xg0.gbl)", "GBL"), ("v(xdut.xg0.cs0r)", "CS0R (REF)")]),
    ("outputs", [("v(dout0)", "DOUT0"), ("v(dout1)", "DOUT1"),
                 ("v(dout2)", "DOUT2"), ("v(dout3)", "DOUT3")]),
]


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    raw = read_raw(argv[0])
    start, stop = (float(argv[2]), float(argv[3])) if len(argv) == 4 else (40.0, 200.0)
    time_ns = 1e9 * vector(raw, "time")
    window = (time_ns >= start) & (time_ns <= stop)
    if np.count_nonzero(window) < 10:
        raise SystemExit(f"{argv[0]}: no waveform between {start} and {stop} ns")

    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(7.0, 6.0), dpi=100)
    for axis, (title, traces) in zip(axes, PANELS):
        for name, label in traces:
            axis.plot(time_ns[window], vector(raw, name)[window], linewidth=0.9, label=label)
        axis.set_ylabel(f"{title} (V)", fontsize=8)
        axis.legend(loc="upper right", fontsize=6, ncol=len(traces))
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
