# -----------------------------------------------------------------------------
# plot_offset.py    Sense amplifier offset histogram for the datasheet
# -----------------------------------------------------------------------------
"""python3 doc/plot_offset.py SA_OFFSET_RUN_FOLDER PICTURE.png

The folder holds one sub-folder a mismatch sample, each with the run.log
that prints offset_mv.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def offsets(folder):
    logs = sorted(Path(folder).glob("*sample_*/run.log"))
    if not logs:
        raise SystemExit(f"{folder}: no sample runs")
    values = []
    for log in logs:
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise SystemExit(f"{log}: expected one offset_mv, found {len(found)}")
        values.append(float(found[0]))
    return np.array(values)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    values = offsets(argv[0])
    sigma = values.std(ddof=1)

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.hist(values, bins=20, color="tab:blue", alpha=0.8)
    axis.set_xlabel("input offset (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.set_title(f"{len(values)} samples, mean {values.mean():.2f} mV, sigma {sigma:.2f} mV",
                   fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"samples = {len(values)}\nmean_mv = {values.mean():.3f}\nsigma_mv = {sigma:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
