# -----------------------------------------------------------------------------
# gates.py    Routed sequencer netlist as kit-cell transistors
# -----------------------------------------------------------------------------
"""Convert the flow's CDL of the sequencer into SPICE for the benches.

    python3 -m tahsel.gates FLOW_WORK_DIR OUT_DIR

Writes OUT_DIR/tahsel_sequencer_gates.spice (subcircuit tahsel_sequencer with
the d_cosim wrapper's ports, each net's routed wire, and the kit cells that it
uses) and OUT_DIR/tahsel_macro_gates.spice (the top level with that sequencer).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST_SCRIPT = ROOT / "flow" / "write_netlist.tcl"
MACRO = ROOT / "netlist" / "tahsel_macro.spice"
RUN = Path("results") / "sky130hd" / "tahsel_sequencer" / "base"
SPEF = "6_final.spef"
CELL_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

PORTS = ["CLK", "PD", "RD", "A0", "A1", "A2", "A3", "A4", "A5", "HDR_ON", "CLAMP",
         "RD1", "RD1N", "RD2", "RD2N", "RA0", "RA1", "RA2", "RA3", "RA4", "RA5", "VDD", "VSS"]

# The kit's cell netlists carry no junction areas, so each transistor gets a
# drain and source of its width by 0.29 um, the contacted diffusion of the
# cells. The cells are renamed, because signoff replaces a kit cell's name
# with the kit's own netlist, which has none.
DIFFUSION_UM = 0.29
KIT_PREFIX = "sky130_fd_sc_hd__"
CELL_PREFIX = "tahsel_hd__"


class GatesError(RuntimeError):
    """The CDL or the cell library is missing, or does not match."""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def read_cells(text):
    """Subcircuits of a SPICE library: name -> (ports, body lines)."""
    cells = {}
    lines = logical_lines(text)
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if fields[0].lower() == ".subckt":
            name, ports, body = fields[1], fields[2:], []
            index += 1
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                body.append(lines[index])
                index += 1
            cells[name] = (ports, body)
        index += 1
    return cells


def read_cdl(text):
    """The one subcircuit of a CDL: its ports and its instances (name, nets, cell)."""
    ports, instances, open_subckt = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise GatesError("the CDL holds more than one subcircuit")
            ports, open_subckt = fields[2:], True
        elif keyword == ".ends":
            open_subckt = False
        elif open_subckt and keyword.startswith("x"):
            instances.append((fields[0], fields[1:-1], fields[-1]))
        elif open_subckt:
            raise GatesError(f"unexpected CDL line '{line}'")
    if ports is None or open_subckt:
        raise GatesError("the CDL has no complete subcircuit")
    if not instances:
        raise GatesError("the CDL subcircuit has no instances")
    return ports, instances


def net_key(name):
    """CDL and SPEF escape different characters of the same net name."""
    return name.replace("\\", "")


def read_spef(text):
    """Total wire capacitance of each net, in farads, by net name."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    scale = {"PF": 1e-12, "FF": 1e-15}
    if not units or units.group(2).upper() not in scale:
        raise GatesError("the SPEF gives no capacitance unit")
    unit = float(units.group(1)) * scale[units.group(2).upper()]

    names, wires, in_map = {}, {}, False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("*") and not re.fullmatch(r"\*\d+", fields[0]):
            in_map = fields[0] == "*NAME_MAP"
        elif in_map and len(fields) == 2:
            names[fields[0]] = net_key(fields[1])
        if fields[0] == "*D_NET":
            if len(fields) != 3:
                raise GatesError(f"unreadable SPEF line '{line}'")
            name = names.get(fields[1], net_key(fields[1]))
            try:
                farads = float(fields[2]) * unit
            except ValueError:
                raise GatesError(f"unreadable SPEF line '{line}'") from None
            if not 0 <= farads < 1e-12 or name in wires:
                raise GatesError(f"SPEF net {name}: {fields[2]} twice or out of range")
            wires[name] = farads
    if not wires:
        raise GatesError("the SPEF holds no net")
    return wires


def with_junctions(line):
    fields = line.split()
    widths = [field for field in fields if field.lower().startswith("w=")]
    if not fields[0].lower().startswith("x") or len(widths) != 1:
        return line
    width = float(widths[0][2:].rstrip("uU")) * (1e-6 if widths[0].lower().endswith("u") else 1)
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def cell_name(kit_name):
    if not kit_name.startswith(KIT_PREFIX):
        raise GatesError(f"cell {kit_name} is not a sky130_fd_sc_hd cell")
    return CELL_PREFIX + kit_name[len(KIT_PREFIX):]


def sequencer_spice(cdl_text, library_text, wires):
    ports, instances = read_cdl(cdl_text)
    if sorted(ports) != sorted(PORTS):
        raise GatesError(f"CDL ports {' '.join(ports)} differ from the sequencer's")
    cells = read_cells(library_text)

    names, used = {port: port for port in PORTS}, []
    lines = []
    for number, (instance, nets, cell) in enumerate(instances):
        if cell not in cells:
            raise GatesError(f"cell {cell} is not in the kit's SPICE library")
        if len(nets) != len(cells[cell][0]):
            raise GatesError(f"{instance}: {len(nets)} nets for the {len(cells[cell][0])} pins of {cell}")
        for net in nets:
            names.setdefault(net, f"n{len(names)}")
        if cell not in used:
            used.append(cell)
        lines.append(f"X{number} {' '.join(names[net] for net in nets)} {cell_name(cell)}")

    # routed wire, each net's total to ground
    keys = {net_key(net): net for net in names}
    unknown = sorted(set(wires) - set(keys))
    if unknown:
        raise GatesError(f"SPEF nets {' '.join(unknown[:5])} are not in the CDL")
    wired = sorted((names[keys[key]], farads) for key, farads in wires.items()
                   if keys[key] not in ("VSS", "VDD") and farads > 0)
    wire_lines = [f"Cwire{number} {net} VSS {farads:.4g}" for number, (net, farads) in enumerate(wired)]

    out = ["* " + "-" * 77,
           "* tahsel_sequencer_gates.spice    Routed sequencer in kit cells",
           "* " + "-" * 77,
           "* Generated by tahsel/gates.py from the OpenROAD flow's CDL and SPEF. Do not edit.",
           "* Each tahsel_hd__ cell is the kit's sky130_fd_sc_hd__ cell with junction areas.",
           "",
           f".subckt tahsel_sequencer {' '.join(PORTS)}"]
    out += lines
    out += ["", "* routed wire"] + wire_lines
    out += [".ends tahsel_sequencer", ""]
    for cell in used:
        cell_ports, body = cells[cell]
        out.append(f".subckt {cell_name(cell)} {' '.join(cell_ports)}")
        out += [with_junctions(line) for line in body]
        out += [".ends", ""]
    return "\n".join(out)


def macro_spice(macro_text, netlist_dir):
    """The top level with the gate sequencer; other blocks come from netlist_dir."""
    out, swapped = [], 0
    for line in macro_text.splitlines():
        match = re.fullmatch(r"\.include\s+(\S+)", line.strip())
        if match and match.group(1) == "tahsel_sequencer.spice":
            out.append(".include tahsel_sequencer_gates.spice")
            swapped += 1
        elif match:
            out.append(f".include {netlist_dir}/{match.group(1)}")
        else:
            out.append(line)
    if swapped != 1:
        raise GatesError("the top level does not include tahsel_sequencer.spice exactly once")
    banner = ["* " + "-" * 77,
              "* tahsel_macro_gates.spice    Top level with the routed sequencer",
              "* " + "-" * 77,
              "* Generated by tahsel/gates.py from netlist/tahsel_macro.spice. Do not edit.",
              ""]
    return "\n".join(banner + out) + "\n"


def write_cdl(work, cdl, library):
    env = dict(os.environ, TAHSEL_RESULTS=str(Path(work).resolve() / RUN),
               TAHSEL_CELLS=str(library), TAHSEL_CDL=str(Path(cdl).resolve()))
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(NETLIST_SCRIPT)],
                                capture_output=True, text=True, env=env, timeout=600)
    except FileNotFoundError as error:
        raise GatesError(f"{error.strerror}: openroad") from None
    if result.returncode != 0 or not Path(cdl).exists():
        raise GatesError(f"write_cdl failed\n{result.stdout}{result.stderr}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    work, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise GatesError("PDK_ROOT is not set")
        library = Path(pdk) / CELL_LIBRARY
        cdl = out / "tahsel_sequencer.cdl"
        write_cdl(work, cdl, library)
        wires = read_spef((work / RUN / SPEF).read_text())
        gates = sequencer_spice(cdl.read_text(), library.read_text(), wires)
        (out / "tahsel_sequencer_gates.spice").write_text(gates)
        netlist_dir = os.path.relpath(MACRO.parent, out.resolve())
        (out / "tahsel_macro_gates.spice").write_text(macro_spice(MACRO.read_text(), netlist_dir))
    except (GatesError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
