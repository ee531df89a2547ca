# -----------------------------------------------------------------------------
# logic_bench.py    Icarus benches of the sequencer around the read model
# -----------------------------------------------------------------------------
"""Compile and run the logic bench and the reset bench, and print their figures.

    python3 -m tahsel.logic_bench WORK_DIR

Exits non-zero when a compilation fails, a simulation crashes or stops early,
or a figure is missing or unreadable.
"""

import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/tahsel_sequencer.sv", "model/tahsel_read_model.sv"]
BENCHES = {
    "logic": ("logic/tahsel_logic_tb.sv", "tahsel_logic_tb", "logic bench done",
              ["failures", "reads", "wake_clocks"]),
    "reset": ("logic/tahsel_reset_tb.sv", "tahsel_reset_tb", "reset bench done",
              ["unknown_outputs"]),
}
TIMEOUT_S = 300


class BenchError(RuntimeError):
    """A bench did not compile, crashed, stopped early or printed no figure."""


def parse_figures(text, names, done):
    """Figures printed as 'name = integer', each exactly once, before the done line."""
    lines = text.splitlines()
    if done not in lines:
        raise BenchError(f"the bench stopped before '{done}'")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} = {value} is not a whole number")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return figures


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error.strerror}: {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def run_bench(name, work, sources=SOURCES):
    bench, top, done, names = BENCHES[name]
    work = Path(work)
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources, bench],
        f"iverilog of {name}")
    text = run(["vvp", "-n", str(image)], f"vvp of {name}")
    (work / f"{name}.log").write_text(text)
    return parse_figures(text, names, done)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    work = Path(argv[1])
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = {}
        for name in BENCHES:
            figures.update(run_bench(name, work))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
