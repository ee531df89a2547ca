# -----------------------------------------------------------------------------
# model_bench.py    Read-path model against the transistor column read
# -----------------------------------------------------------------------------
"""python3 -m tahsel.model_bench [--spread]

Runs under signoff as a command bench. Block runs of group 0 give the model's
capacitances, levels, switch charges and offset; the model reads one word of
each value on every column of group 0, and so does the transistor read path.
With --spread only the capacitor and precharge runs are made, for mismatch
samples. Prints the figures as 'name = number' and exits non-zero on any
failure.
"""

import os
import subprocess
import sys
from pathlib import Path

from . import model_spice as spice
from .contents import ContentsError, cell, read_contents
from .model_spice import BenchError

CONTENTS = Path("tests/cases/mixed_pattern.hex")
MODEL_SOURCES = [Path("model/tahsel_read_model.sv"), Path("model/tahsel_model_run.sv")]
FEMTO = 1e15


# -----------------------------------------------------------------------------
# Reads and parameters
# -----------------------------------------------------------------------------

def column_reads(words):
    """A 1 read and a 0 read on each column of group 0, as (word, value, present cells)."""
    reads = []
    for column in range(4):
        stored = [cell(words, 0, row, column) for row in range(16)]
        present = stored.count(0)
        for value in (1, 0):
            if value not in stored:
                raise BenchError(f"column {column} of group 0 holds no {value}")
            reads.append((4 * stored.index(value) + column, value, present))
    return reads


def worst_error(model, transistors):
    """Largest absolute difference of two equal-length lists, and its index."""
    if len(model) != len(transistors) or not model:
        raise BenchError("model and transistor reads do not pair up")
    errors = [abs(a - b) for a, b in zip(model, transistors)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index


def sense_difference(value, gbl, ref):
    """GBL above REF on a 1 read, REF above GBL on a 0 read."""
    return gbl - ref if value else ref - gbl


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def parse_model_output(text, count):
    reads = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["read"]:
            continue
        if len(fields) != 16:
            raise BenchError(f"model line not understood: {line}")
        try:
            values = dict(zip(fields[4::2], fields[5::2]))
            reads.append({
                "word": int(fields[3]),
                "bit": values["bit"],
                **{name: float(values[name]) for name in ("v_cs", "v_cs_ref", "gbl", "ref", "difference")},
            })
        except (KeyError, ValueError):
            raise BenchError(f"model line not understood: {line}") from None
    if len(reads) != count:
        raise BenchError(f"model gave {len(reads)} reads, expected {count}")
    return reads


def run_model(folder, parameters, words):
    write_parameters(folder / "model_params.txt", parameters)
    (folder / "model_reads.txt").write_text("".join(f"{word}\n" for word in words))
    root = Path.cwd()
    command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + [str(root / path) for path in MODEL_SOURCES]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=120)
        if built.returncode != 0:
            raise BenchError("iverilog: " + (built.stdout + built.stderr).strip())
        ran = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+contents={root / CONTENTS}",
                              f"+model_params={folder / 'model_params.txt'}", f"+reads={folder / 'model_reads.txt'}"],
                             capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not installed") from None
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise BenchError("model run failed, see model.log")
    return parse_model_output(ran.stdout, len(words))


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def block_parameters(folder, header, netlist, vdd, reads, say):
    netlist_text = Path(netlist).read_text()

    # MIM capacitors and cells
    devices = spice.mim_devices(netlist_text)
    deck, names = spice.device_deck(header, netlist, devices, spice.cell_devices(netlist_text))
    figures = spice.run_deck(deck, "devices", folder, names)
    mim = {node: -figures[f"q_{node}"] / vdd for node in devices}
    c_cell = (figures["q_absent"] - figures["q_present"]) / vdd
    for node, role in spice.MIM_NODES.items():
        say(f"{role}_ff", mim[node] * FEMTO)
    say("cap_min_ff", min(mim.values()) * FEMTO)
    say("c_cell_ff", c_cell * FEMTO)

    # node charge
    deck, names = spice.charge_deck(header, netlist)
    curves, leakage = spice.charge_curves(spice.run_deck(deck, "charge", folder, names), vdd)

    # levels after precharge
    deck, names = spice.precharge_deck(header, netlist, reads[0][0])
    level = spice.run_deck(deck, "precharge", folder, names)
    for name in ("gbl", "cs0d", "gblr", "cs0r"):
        say(f"v_{name}_pre", level[f"v_{name}"])
    say("v_cs1r_pre_mv", level["v_cs1r"] * 1e3)

    # share levels and capacitances from the charge curves
    cells = {word & 3: present for word, _, present in reads}
    data = {}
    for column in range(4):
        starts = {"gbl": level["v_gbl"], "cs0d": level["v_cs0d"], f"bl{column}": 0.0}
        data[column] = spice.share_level(curves[f"d{column}"], starts)
    c_a = sum(caps["gbl"] for _, caps in data.values()) / 4
    c_b = sum(caps["cs0d"] for _, caps in data.values()) / 4
    c_line = {column: data[column][1][f"bl{column}"] for column in range(4)}
    for column in range(4):
        say(f"c_bl{column}_ff", c_line[column] * FEMTO)

    ref_starts = {"gblr": level["v_gblr"], "cs0r": level["v_cs0r"], "dbl": 0.0}
    v_csr, ref_caps = spice.share_level(curves["r"], ref_starts)
    split_starts = {"cs0r": v_csr, "cs1r": level["v_cs1r"]}
    v_ref, split_caps = spice.share_level(curves["s"], split_starts)
    split_total = sum(split_caps.values())

    # switch and line charge, from shares that start where the precharge leaves the nodes
    starts = {node: level[f"start_{node}"] for node in spice.START_NODES}
    v_cs = sum(share for share, _ in data.values()) / 4
    runs = [(f"{column}_{'one' if value else 'zero'}", word) for word, value, _ in reads for column in [word & 3]]
    deck, names = spice.share_deck(header, netlist, runs, starts, v_cs, vdd)
    share = spice.run_deck(deck, "share", folder, names)
    column_figures, taus = {}, []
    for column in range(4):
        one, zero = f"{column}_one", f"{column}_zero"
        ideal, caps = data[column]
        ideal_split, _ = spice.share_level(curves["s"], {"cs0r": share[f"cs0r_split_{one}"],
                                                         "cs1r": level["v_cs1r"]})
        column_figures[column] = {
            "c_bl": c_line[column] - cells[column] * c_cell,
            "q_share_d": (share[f"gbl_end_{one}"] - ideal) * sum(caps.values()),
            "q_end_one": (share[f"gbl_sae_{one}"] - share[f"gbl_end_{one}"]) * c_a,
            "q_end_zero": (share[f"gbl_sae_{zero}"] - share[f"gbl_end_{zero}"]) * c_a,
            "q_share_r": (share[f"cs0r_end_{one}"] - v_csr) * sum(ref_caps.values()),
            "q_end_r": (share[f"cs0r_split_{one}"] - share[f"cs0r_end_{one}"]) * ref_caps["cs0r"],
            "q_split": (share[f"ref_sae_{one}"] - ideal_split) * split_total,
            "q_ref_zero": (share[f"ref_sae_{zero}"] - share[f"ref_sae_{one}"]) * split_total,
        }
        tau = share[f"t_low_{zero}"] - share[f"t_high_{zero}"]
        if tau <= 0:
            raise BenchError(f"GBL did not decay through the on cell of column {column}")
        taus.append(tau / (c_line[column] + c_a + c_b))
        say(f"share{column}_ns", (share[f"share_off_{one}"] - share[f"share_on_{one}"]) * 1e9)
    r_zero = sum(taus) / len(taus)

    # off cells: the bit line with most present cells against the one with fewest
    most = max(range(4), key=lambda column: cells[column])
    fewest = min(range(4), key=lambda column: cells[column])
    i_off = (leakage[f"d{most}"][f"bl{most}"] - leakage[f"d{fewest}"][f"bl{fewest}"]) / (cells[most] - cells[fewest])

    # sense amplifier at the reference level
    deck, names = spice.offset_deck(header, netlist, v_ref)
    offset = spice.run_deck(deck, "offset", folder, names)["offset_mv"] * 1e-3
    say("offset_mv", offset * 1e3)

    parameters = {
        "v_col": level["v_gbl"], "v_s0": level["v_cs0d"], "v_col_r": level["v_gblr"], "v_s0_r": level["v_cs0r"],
        "v_s1_r": level["v_cs1r"],
        "c_col": mim["gbl"] * FEMTO, "c_gbl": (c_a - mim["gbl"]) * FEMTO,
        "c_s0": mim["cs0d"] * FEMTO, "c_s0_load": (c_b - mim["cs0d"]) * FEMTO,
        "c_cell": c_cell * FEMTO,
        "c_col_r": mim["gblr"] * FEMTO, "c_gbl_r": (ref_caps["gblr"] - mim["gblr"]) * FEMTO,
        "c_s0_r": mim["cs0r"] * FEMTO, "c_s0_r_load": (ref_caps["cs0r"] - mim["cs0r"]) * FEMTO,
        "c_s0_r_split": (split_caps["cs0r"] - mim["cs0r"]) * FEMTO,
        "c_bl_r": ref_caps["dbl"] * FEMTO,
        "c_s1_r": mim["cs1r"] * FEMTO, "c_s1_r_load": (split_caps["cs1r"] - mim["cs1r"]) * FEMTO,
        "r_zero": r_zero * 1e-3, "i_off": i_off * 1e6, "offset": offset,
    }
    for column, figures in column_figures.items():
        for name, value in figures.items():
            parameters[f"{name}_{column}"] = value * FEMTO
    say("c_a_ff", c_a * FEMTO)
    say("c_b_ff", c_b * FEMTO)
    say("c_a_r_ff", ref_caps["gblr"] * FEMTO)
    say("c_b_r_ff", ref_caps["cs0r"] * FEMTO)
    say("c_bl_r_ff", ref_caps["dbl"] * FEMTO)
    say("c_split_cs0r_ff", split_caps["cs0r"] * FEMTO)
    say("c_split_cs1r_ff", split_caps["cs1r"] * FEMTO)
    return parameters


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}'") from None
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), vdd)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench():
    header, netlist, folder, vdd = environment()
    words = read_contents(CONTENTS)
    reads = column_reads(words)

    parameters = block_parameters(folder, header, netlist, vdd, reads, say)
    model = run_model(folder, parameters, [word for word, _, _ in reads])

    deck, names = spice.column_deck(header, netlist, [word for word, _, _ in reads])
    column = spice.run_deck(deck, "column", folder, names)

    model_differences, spice_differences = [], []
    for index, ((word, value, present), estimate) in enumerate(zip(reads, model), 1):
        gbl, ref = column[f"gbl_{index}"], column[f"ref_{index}"]
        measured = sense_difference(value, gbl, ref)
        predicted = sense_difference(value, estimate["gbl"], estimate["ref"])
        model_differences.append(predicted)
        spice_differences.append(measured)
        tag = f"w{word}_{'one' if value else 'zero'}"
        say(f"{tag}_model_diff_mv", predicted * 1e3)
        say(f"{tag}_spice_diff_mv", measured * 1e3)
        say(f"{tag}_model_gbl", estimate["gbl"])
        say(f"{tag}_spice_gbl", gbl)
        say(f"{tag}_model_ref", estimate["ref"])
        say(f"{tag}_spice_ref", ref)
        if value:
            say(f"{tag}_model_vcs", estimate["v_cs"])
            say(f"{tag}_spice_vcs", column[f"cs_end_{index}"])
        say(f"{tag}_model_vcs_ref", estimate["v_cs_ref"])
        say(f"{tag}_spice_vcs_ref", column[f"csr_end_{index}"])
        if estimate["bit"] != str(value):
            raise BenchError(f"the model read {estimate['bit']} from word {word}, which holds {value}")
        if (column[f"dout_{index}"] > vdd / 2) != bool(value):
            raise BenchError(f"the transistors misread word {word}")

    error, _ = worst_error(model_differences, spice_differences)
    say("sense_error_mv", error * 1e3)


def spread():
    """Capacitors and precharge levels alone, in the model's units."""
    header, netlist, folder, vdd = environment()
    words = read_contents(CONTENTS)
    netlist_text = Path(netlist).read_text()
    devices = spice.mim_devices(netlist_text)
    deck, names = spice.device_deck(header, netlist, devices, spice.cell_devices(netlist_text))
    figures = spice.run_deck(deck, "devices", folder, names)
    for node, name in (("gbl", "c_col"), ("cs0d", "c_s0"), ("gblr", "c_col_r"), ("cs0r", "c_s0_r"),
                       ("cs1r", "c_s1_r")):
        say(f"spread_{name}", -figures[f"q_{node}"] / vdd * FEMTO)
    say("cap_min_ff", min(-figures[f"q_{node}"] for node in devices) / vdd * FEMTO)
    deck, names = spice.precharge_deck(header, netlist, column_reads(words)[0][0])
    level = spice.run_deck(deck, "precharge", folder, names)
    for node, name in (("gbl", "v_col"), ("cs0d", "v_s0"), ("gblr", "v_col_r"), ("cs0r", "v_s0_r"),
                       ("cs1r", "v_s1_r")):
        say(f"spread_{name}", level[f"v_{node}"])


def main(argv=()):
    try:
        if list(argv) == ["--spread"]:
            spread()
        elif argv:
            raise BenchError("usage: python3 -m tahsel.model_bench [--spread]")
        else:
            bench()
    except (BenchError, ContentsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
