# -----------------------------------------------------------------------------
# crossings.py    Table of the corner-crossing runs
# -----------------------------------------------------------------------------
"""python3 -m tahsel.crossings LOGDIR [LIMITS ...]

Reads the logs that `make crossings` leaves in LOGDIR, one BENCH.CASE.log for
each run, and prints an RST table of their figures, with every run that
failed or missed a limit of the LIMITS files.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

LIMITS = [Path("signoff/tahsel.limits.toml"), Path("signoff/tahsel.toml")]
FIGURES = {
    "sa_offset": ["offset_mv"],
    "column": ["misreads", "t_sense_ns", "margin_one_mv", "margin_zero_mv", "share_spread_mv"],
    "powerdown": ["i_gated_na", "i_standby_na", "vddg_slope_mv_us"],
    "read": ["errors", "t_sense_ns", "margin_one_mv", "margin_zero_mv", "wake_clocks", "ref_error_pct"],
    "sequencer_hold": ["misses"],
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


class CrossingError(ValueError):
    """No logs, or a log that names no bench of the set."""


def limits(paths=LIMITS):
    """{figure: (min, max)} of the rows that a single nominal run can meet.

    Rows over a statistic of samples, or at a supply of their own, are left
    out, because a crossing is one nominal run at the corner's supply.
    """
    bounds = {}
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read limits from {path}: {error}") from None
        for row in table.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench not in FIGURES or "statistic" in row or "at" in row:
                continue
            low, high = bounds.get(figure, (-math.inf, math.inf))
            bounds[figure] = (max(low, row.get("min", -math.inf)), min(high, row.get("max", math.inf)))
    return bounds


def parse(path):
    """(bench, case, figures, problem) of one run's log; problem is None if it ran."""
    bench, _, case = Path(path).name.removesuffix(".log").partition(".")
    if bench not in FIGURES or not case:
        raise CrossingError(f"{path}: not a BENCH.CASE.log of {', '.join(FIGURES)}")
    text = Path(path).read_text(errors="replace")

    status = re.search(r"^exit status (\d+)$", text, re.M)
    if status is None:
        return bench, case, {}, "the log has no exit status, so the run did not finish"
    summary = re.search(rf"^{bench} [^:\n]+: (.*)$", text, re.M)
    if summary is None:
        return bench, case, {}, f"no result line of {bench} (exit status {status.group(1)})"

    figures = {name: float(value) for name, value in re.findall(rf"(\w+)=({NUMBER})(?=,|$)", summary.group(1))}
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        message = summary.group(1).strip()
        return bench, case, figures, f"no {', '.join(missing)}: {message}" if message else f"no {', '.join(missing)}"
    return bench, case, figures, None


def judge(bench, figures, bounds):
    """Figures of the bench that miss a limit, as text."""
    misses = []
    for name in FIGURES[bench]:
        low, high = bounds.get(name, (-math.inf, math.inf))
        value = figures[name]
        if math.isnan(value) or value < low or value > high:
            limit = f"at least {low:g}" if value < low else f"at most {high:g}"
            misses.append(f"{name} {value:.4g} ({limit})")
    return misses


def table(folder, bounds):
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise CrossingError(f"no logs in {folder}")
    runs = [parse(log) for log in logs]

    lines = []
    for bench, names in FIGURES.items():
        rows = []
        for name, case, figures, problem in runs:
            if name != bench:
                continue
            if problem:
                rows.append([case] + ["-"] * len(names) + [f"failed: {problem}"])
                continue
            misses = judge(bench, figures, bounds)
            result = "missed " + "; ".join(misses) if misses else "pass"
            rows.append([case] + [f"{figures[figure]:.4g}" for figure in names] + [result])
        if rows:
            lines += _rst(bench, ["case"] + names + ["result"], rows) + [""]
    return "\n".join(lines)


def _rst(title, header, rows):
    """An RST simple table under a rubric of the bench's name."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    text = [f".. rubric:: {title}", "", rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
            rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return text + [rule]


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        print(table(argv[0], limits(argv[1:] or LIMITS)))
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
