# -----------------------------------------------------------------------------
# model_records.py    Read margin and read energy from the model
# -----------------------------------------------------------------------------
"""python3 -m tahsel.model_records margin|energy BUILD

margin: the model's read margin over mismatch draws at slow 1.5 V and 1.4 V,
from the runs that mk/model.mk leaves in BUILD. energy: column read energy
against the array height, CSBL and full-swing precharge, at tt.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/tahsel_read_model.sv"
CONTENTS = ROOT / "tests/cases/mixed_pattern.hex"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

SPREAD_NAMES = ("v_col", "v_s0", "v_col_r", "v_s0_r", "v_s1_r", "c_col", "c_s0", "c_col_r", "c_s0_r", "c_s1_r")
# The offset bench decides nothing within its SAE pulse at 1.4 V, so both
# cases take the offset spread of its 100 samples at slow and 1.5 V.
MARGIN_CASES = (("slow_1v5", "slow", "spread_slow", "sa_offset_slow"),
                ("slow_1v4", "slow_1v4", "spread_slow_1v4", "sa_offset_slow"))
DRAWS = 10000
SEED = 20261


class RecordError(RuntimeError):
    """A run that a record needs is missing, failed or incomplete."""


# -----------------------------------------------------------------------------
# Reading runs
# -----------------------------------------------------------------------------

def figures(text):
    """Every 'name = number' line of a log; a repeated name keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def collect(folder, name, log_names=("command.log", "run.log")):
    """The figure `name` from the run log of every mismatch sample under a folder."""
    values = []
    for log in sorted(Path(folder).rglob("*.log")):
        if log.name not in log_names or "_sample_" not in log.parent.name:
            continue
        found = figures(log.read_text(errors="replace"))
        if name not in found:
            raise RecordError(f"{log} gives no {name}")
        values.append(found[name])
    if not values:
        raise RecordError(f"no run of {folder} gives {name}")
    return values


def sample_sigma(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} samples cannot give a spread")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def one_file(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise RecordError(f"{len(found)} files {name} under {folder}, expected one")
    return found[0]


def model_run(folder):
    """Parameter file and figures of one model bench run, which must have finished."""
    log = one_file(folder, "command.log")
    found = figures(log.read_text(errors="replace"))
    if "sense_error_mv" not in found:
        raise RecordError(f"the model bench in {folder} did not finish")
    return log.parent / "model_params.txt", found


def run_sv(driver, arguments, folder):
    binary = Path(folder) / (Path(driver).stem + ".vvp")
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(driver)],
                               capture_output=True, text=True, timeout=120)
        if built.returncode != 0:
            raise RecordError("iverilog: " + built.stderr.strip())
        ran = subprocess.run(["vvp", "-n", str(binary), f"+contents={CONTENTS}", *arguments],
                             capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise RecordError(f"{error.filename} is not installed") from None
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise RecordError(f"{Path(driver).name}: " + (ran.stdout + ran.stderr).strip())
    return ran.stdout


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

MARGIN_FIGURES = ("one_worst_mv", "one_mean_mv", "one_sigma_mv", "one_margin_sigmas",
                  "zero_worst_mv", "zero_mean_mv", "zero_sigma_mv", "zero_margin_sigmas")


def margin(build):
    build = Path(build)
    lines = []
    for case, model_folder, spread_folder, offset_folder in MARGIN_CASES:
        parameters, found = model_run(build / model_folder)
        spreads = {name: sample_sigma(collect(build / spread_folder, f"spread_{name}")) for name in SPREAD_NAMES}
        offsets = collect(build / offset_folder, "offset_mv", ("run.log",))
        spreads["offset"] = sample_sigma(offsets) * 1e-3
        spread_file = build / f"margin_{case}_spreads.txt"
        spread_file.write_text("".join(f"{name} {value:.6g}\n" for name, value in spreads.items()))
        share = found.get("share0_ns", 9.4)
        output = run_sv(ROOT / "model/tahsel_model_margin.sv",
                        [f"+model_params={parameters}", f"+spreads={spread_file}", f"+draws={DRAWS}",
                         f"+seed={SEED}", f"+share={share}"], build)
        result = figures(output)
        missing = [name for name in MARGIN_FIGURES if name not in result]
        if missing:
            raise RecordError(f"margin run of {case} gives no " + ", ".join(missing))
        lines.append(f"{case}: {DRAWS} draws, seed {SEED}, offset sigma {spreads['offset'] * 1e3:.2f} mV "
                     f"({len(offsets)} samples), V_S0 sigma {spreads['v_s0'] * 1e3:.2f} mV, "
                     f"Ccol sigma {spreads['c_col']:.3f} fF")
        lines += [f"{case}_{name} = {result[name]:g}" for name in MARGIN_FIGURES]
    text = "\n".join(lines) + "\n"
    (build / "margin.txt").write_text(text)
    return text


def energy(build):
    build = Path(build)
    parameters, _ = model_run(build / "tt")
    header = one_file(build / "tt", "header.spice").read_text()
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.]+)", header)
    if not match:
        raise RecordError("the tt run's header gives no supply")
    output = run_sv(ROOT / "model/tahsel_model_energy.sv", [f"+model_params={parameters}", f"+vdd={match.group(1)}"],
                    build)
    rows = [line.split() for line in output.splitlines() if line[:1].isdigit()]
    if len(rows) != 8 or any(len(row) != 6 for row in rows):
        raise RecordError("energy run gives no full table")
    crossing = figures(output).get("crossing_rows")
    if crossing is None:
        raise RecordError("energy run gives no crossing")
    table = ["rows,cbl_ff,v_cs,csbl_fj,full_fj,reference_fj"] + [",".join(row) for row in rows]
    (build / "energy.csv").write_text("\n".join(table) + "\n")
    text = "\n".join(["rows  Cbl (fF)  V_CS (V)  CSBL (fJ)  full swing (fJ)  reference (fJ)"]
                     + [f"{int(row[0]):5d} {float(row[1]):9.1f} {float(row[2]):9.3f} {float(row[3]):10.1f} "
                        f"{float(row[4]):16.1f} {float(row[5]):15.1f}" for row in rows]
                     + [f"crossing_rows = {int(crossing)}"]) + "\n"
    (build / "energy.txt").write_text(text)
    return text


def main(argv):
    if len(argv) != 2 or argv[0] not in ("margin", "energy"):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        print(margin(argv[1]) if argv[0] == "margin" else energy(argv[1]), end="")
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
