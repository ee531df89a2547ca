# -----------------------------------------------------------------------------
# frame_energy.py    Energy of one frame against a standard-cell table
# -----------------------------------------------------------------------------
"""python3 -m tahsel.frame_energy CORNER=ENERGY_LOG,POWERDOWN_LOG,LIBERTY ...

For each corner, reads the energy bench's figures (read and wake energy,
supply), the power-down bench's standby current and the leakage of the
standard-cell table from a Liberty file, and prints the energy of one frame
of the macro beside the table's leakage over the same frame.
"""

import re
import sys
from pathlib import Path

from .energy import EnergyError, read_figures

FRAME = 33e-3
READS = 64
PERIOD = 20e-9
WAKE_CLOCKS = 2
READ_CLOCKS = 2

# the standard-cell table of 64 words by 4 bits
# Each bit is a 64:1 mux of mux4_1 cells, 16 + 4 + 1 of them.
TABLE = {
    "sky130_fd_sc_hd__dfxtp_1": 256,
    "sky130_fd_sc_hd__mux4_1": 4 * (16 + 4 + 1),
}

LEAKAGE_UNITS = {"1pw": 1e-12, "10pw": 1e-11, "100pw": 1e-10, "1nw": 1e-9, "10nw": 1e-8,
                 "100nw": 1e-7, "1uw": 1e-6, "10uw": 1e-5, "100uw": 1e-4, "1mw": 1e-3, "1w": 1.0}


class LibertyError(ValueError):
    """A Liberty file is missing, or lacks or garbles what is read from it."""


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def _group_body(text, start, path, name):
    """Text between the brace at start and its closing brace."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index]
    raise LibertyError(f"{path}: cell {name} is not closed")


def _top_level(body):
    """The attributes of a group, without those of its inner groups."""
    parts, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            parts.append(char)
    return "".join(parts)


def read_leakage(path, cells):
    """{cell: leakage power in watts} of each named cell, from cell_leakage_power."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)

    unit = re.search(r'leakage_power_unit\s*:\s*"?\s*([0-9]+\s*[a-zA-Z]+)\s*"?\s*;', text)
    if not unit:
        raise LibertyError(f"{path}: no leakage_power_unit")
    scale = LEAKAGE_UNITS.get(unit.group(1).replace(" ", "").lower())
    if scale is None:
        raise LibertyError(f"{path}: leakage_power_unit {unit.group(1)!r} is not known")

    leakage = {}
    for name in cells:
        header = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not header:
            raise LibertyError(f"{path}: no cell {name}")
        body = _top_level(_group_body(text, header.end() - 1, path, name))
        value = re.search(r"\bcell_leakage_power\s*:\s*([^;\s]+)\s*;", body)
        if not value:
            raise LibertyError(f"{path}: cell {name} has no cell_leakage_power")
        try:
            number = float(value.group(1))
        except ValueError:
            raise LibertyError(f"{path}: cell_leakage_power of {name} is {value.group(1)!r}") from None
        if number < 0:
            raise LibertyError(f"{path}: cell_leakage_power of {name} is negative")
        leakage[name] = number * scale
    return leakage


def library_conditions(path):
    """(nom_temperature, nom_voltage) of a Liberty file."""
    path = Path(path)
    try:
        head = path.read_text(errors="replace")[:20000]
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for key in ("nom_temperature", "nom_voltage"):
        match = re.search(rf"\b{key}\s*:\s*([-+0-9.eE]+)\s*;", head)
        if not match:
            raise LibertyError(f"{path}: no {key}")
        values.append(float(match.group(1)))
    return tuple(values)


def table_leakage(path, table=TABLE):
    """Leakage power of the whole table in watts."""
    leakage = read_leakage(path, table)
    return sum(count * leakage[name] for name, count in table.items())


# -----------------------------------------------------------------------------
# Frame
# -----------------------------------------------------------------------------

def frame(read_j, wake_j, standby_a, vdd, frame_s=FRAME, reads=READS):
    """(total, parts) of one frame's energy: wake, reads, then down to its end."""
    awake = (WAKE_CLOCKS + READ_CLOCKS * reads) * PERIOD
    if awake >= frame_s:
        raise EnergyError(f"{reads} reads take {awake:.3g} s, longer than the {frame_s:.3g} s frame")
    for label, value in (("read energy", read_j), ("wake energy", wake_j), ("standby current", standby_a),
                         ("supply", vdd)):
        if not value > 0:
            raise EnergyError(f"the {label} is {value:.4g}, not a positive figure")
    parts = {"wake": wake_j, "reads": reads * read_j, "down": standby_a * vdd * (frame_s - awake)}
    return sum(parts.values()), parts


def _figure(figures, name, path):
    if name not in figures:
        raise EnergyError(f"{path} has no figure {name}")
    return figures[name]


def corner_frame(energy_log, powerdown_log, liberty, table=TABLE):
    energy = read_figures(energy_log)
    down = read_figures(powerdown_log)
    # The sequencer has a supply of its own in the energy bench.
    read_j = (_figure(energy, "csbl_pj", energy_log) + _figure(energy, "sequencer_pj", energy_log)) * 1e-12
    wake_j = (_figure(energy, "wake_pj", energy_log) + _figure(energy, "sequencer_wake_pj", energy_log)) * 1e-12
    vdd = _figure(energy, "vdd_v", energy_log)
    standby_a = _figure(down, "i_standby_na", powerdown_log) * 1e-9
    total, parts = frame(read_j, wake_j, standby_a, vdd)
    table_w = table_leakage(liberty, table)
    notes = [line.strip() for line in Path(powerdown_log).read_text(errors="replace").splitlines()
             if line.startswith("note:") and "sequencer" in line]
    return {
        "read_pj": read_j * 1e12,
        "wake_pj": wake_j * 1e12,
        "standby_na": standby_a * 1e9,
        "frame_reads_nj": parts["reads"] * 1e9,
        "frame_down_nj": parts["down"] * 1e9,
        "frame_nj": total * 1e9,
        "table_leakage_nw": table_w * 1e9,
        "table_frame_nj": table_w * FRAME * 1e9,
    }, notes


def parse_argument(text):
    corner, _, paths = text.partition("=")
    parts = paths.split(",")
    if not corner or len(parts) != 3 or not all(parts):
        raise EnergyError(f"{text!r} is not CORNER=ENERGY_LOG,POWERDOWN_LOG,LIBERTY")
    return corner, parts


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    cells = ", ".join(f"{count} {name}" for name, count in TABLE.items())
    try:
        for text in argv:
            corner, (energy_log, powerdown_log, liberty) = parse_argument(text)
            figures, notes = corner_frame(energy_log, powerdown_log, liberty)
            temperature, voltage = library_conditions(liberty)
            print(f"corner {corner}: energy from {energy_log}, standby from {powerdown_log}, "
                  f"table leakage from {Path(liberty).name} ({temperature:g} C, {voltage:g} V)")
            for name, value in figures.items():
                print(f"{corner}_{name} = {value:.6g}")
            for note in notes:
                print(f"{note} ({corner})")
    except (EnergyError, LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: one frame is a wake, {READS} reads and power-down to the end of {FRAME * 1e3:g} ms")
    print(f"note: the table is {cells}; only its leakage is counted, not its clock or read energy")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
