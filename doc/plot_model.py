# -----------------------------------------------------------------------------
# plot_model.py    Read energy against array height, from the model
# -----------------------------------------------------------------------------
"""python3 doc/plot_model.py ENERGY_CSV PNG"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullLocator  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[0], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"error: {argv[0]} holds no rows", file=sys.stderr)
        return 1
    height = [int(row["rows"]) for row in rows]
    csbl = [float(row["csbl_fj"]) for row in rows]
    full = [float(row["full_fj"]) for row in rows]
    level = [float(row["v_cs"]) for row in rows]

    figure, energy = plt.subplots(figsize=(6.4, 4.0))
    energy.loglog(height, csbl, "o-", label="CSBL, Ccol and CS0 recharged")
    energy.loglog(height, full, "s-", label="full-swing precharge of the bit line")
    energy.set_xlabel("rows on the bit line")
    energy.set_ylabel("read energy of one column (fJ)")
    energy.grid(True, which="both", alpha=0.3)
    shared = energy.twinx()
    shared.semilogx(height, level, ":", color="grey", label="V_CS (right)")
    shared.set_ylabel("V_CS (V)")

    # the twin axis resets the shared x ticks, so they are set last
    energy.xaxis.set_major_locator(FixedLocator(height))
    energy.xaxis.set_minor_locator(NullLocator())
    energy.set_xticklabels([str(value) for value in height])
    lines = energy.get_legend_handles_labels()
    extra = shared.get_legend_handles_labels()
    energy.legend(lines[0] + extra[0], lines[1] + extra[1], loc="upper left", fontsize=8)
    energy.set_title("Real-number model at tt, half the reads 0")
    figure.tight_layout()
    figure.savefig(argv[1], dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
