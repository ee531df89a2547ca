# -----------------------------------------------------------------------------
# model_spice.py    Block decks and their figures for the model bench
# -----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

PERIOD          = 20e-9
FIRST_EDGE      = 10e-9
EDGE_TIME       = 200e-12
SOURCE_OHMS     = 200
CLOCK_TO_OUTPUT = 1e-9

WORD_LINES = [f"WL{row}" for row in range(16)]
PHASE_PINS = ["PREB", "CS0RST", "CS0PRE", "SHARE", "SHAREB", "CSEL0", "CSEL1", "CSEL2", "CSEL3",
              "CSELB0", "CSELB1", "CSELB2", "CSELB3", "SPLIT", "SPLITB", "SAE", "CLAMPD"]
GROUP_PINS = WORD_LINES + PHASE_PINS + ["DOUT", "VDD", "VDDG", "VSS"]

# Pins held high while the group holds its read state between phases
HIGH_WHEN_IDLE = {"PREB", "SHAREB", "CSELB0", "CSELB1", "CSELB2", "CSELB3", "SPLITB"}

DATA_NODES = ("gbl", "cs0d")
REF_NODES = ("gblr", "cs0r", "dbl")
SPLIT_NODES = ("cs0r", "cs1r")
MIM_NODES = {"gbl": "ccol_d", "cs0d": "cs0_d", "gblr": "ccol_r", "cs0r": "cs0_r", "cs1r": "cs1_r"}

RAMP_STEPS  = 12
RAMP_TOP    = 1.1          # share of VDD that the charge ramps reach, above the precharge level
HOLD_SHARE  = 0.65         # share of VDD at which the bit-line leakage is taken
SHARE_START = 1e-9         # falling clock edge of the share runs
SHARE_STOP  = 11e-9
SENSE_WAIT  = 8e-9         # share runs end this long after the sense edge, for SAE at 1.4 V
START_NODES = ("gbl", "cs0d", "gblr", "cs0r", "cs1r", "xsense_tail")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    """A block run failed, or a figure it should give is missing."""


# -----------------------------------------------------------------------------
# Running decks
# -----------------------------------------------------------------------------

def parse_figures(text, names):
    """Figures 'name = number' of an ngspice log; every name must be there, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"figure {name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"figure {name} is '{found[name]}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        values[name] = value
    return values


def run_deck(text, name, folder, names, timeout=600):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return parse_figures(output, names)


def opening(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def closing(measures, analysis):
    lines = [""] + measures + ["", ".control", "set num_threads=1", analysis, ".endc", ".end", ""]
    return "\n".join(lines)


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points) + ")"


def logic(changes, start, vdd="{vdd}"):
    """PWL points of a logic level that starts at `start` and toggles at each time."""
    level = start
    points = [(0.0, vdd if start else "0")]
    for time in changes:
        points.append((time - EDGE_TIME / 2, vdd if level else "0"))
        level = not level
        points.append((time + EDGE_TIME / 2, vdd if level else "0"))
    if len(points) == 1:
        points.append((1e-9, points[0][1]))
    return pwl(points)


def driven(name, node, wave):
    return [f"V{name} {name}_source 0 {wave}", f"R{name} {name}_source {node} {SOURCE_OHMS}"]


# -----------------------------------------------------------------------------
# MIM capacitors of the simulated group
# -----------------------------------------------------------------------------

def group_body(netlist_text, cell="group_slice_g0"):
    lines, inside = [], False
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise BenchError(f"no subcircuit {cell} in the netlist")


def mim_devices(netlist_text):
    """(node, parameters) of every MIM capacitor on a node of the read path."""
    found = {}
    for line in group_body(netlist_text):
        fields = line.split()
        if len(fields) > 3 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            node = fields[1].lower()
            if node in MIM_NODES:
                if node in found:
                    raise BenchError(f"two MIM capacitors on {node}")
                found[node] = " ".join(fields[4:])
    missing = sorted(set(MIM_NODES) - set(found))
    if missing:
        raise BenchError("no MIM capacitor on " + ", ".join(missing))
    return found


def cell_devices(netlist_text):
    """Parameters of one present cell and of one absent cell on a data bit line."""
    present = absent = None
    for line in group_body(netlist_text):
        fields = line.split()
        if len(fields) < 4:
            continue
        model = next((field.lower() for field in fields[1:] if field.lower().startswith("sky130_fd_pr__")), "")
        if present is None and model == "sky130_fd_pr__nfet_01v8" and re.fullmatch(r"bl[0-3]", fields[1].lower()) \
                and fields[2].upper().startswith("WL"):
            present = " ".join(fields[6:])
        if absent is None and model == "sky130_fd_pr__diode_pw2nd_05v5" and re.fullmatch(r"bl[0-3]", fields[2].lower()):
            absent = " ".join(fields[4:])
    if present is None or absent is None:
        raise BenchError("no present or no absent cell on a data bit line")
    return present, absent


def device_deck(header, netlist, devices, cells):
    """MIM capacitors and one cell of each kind, charged over a full ramp."""
    lines = opening("MIM capacitors and cells of the read path, charge over a full ramp", header, netlist)
    ramp = "PWL(0 0 1n 0 11n {vdd} 12n {vdd})"
    measures = []
    for node, parameters in devices.items():
        lines.append(f"Xc_{node} n_{node} 0 sky130_fd_pr__cap_mim_m3_1 {parameters}")
        lines.append(f"Vc_{node} n_{node} 0 {ramp}")
        measures.append(f".meas tran q_{node} INTEG i(Vc_{node}) FROM=1n TO=12n")
    present, absent = cells
    lines += [f"Xpresent n_present 0 0 0 sky130_fd_pr__nfet_01v8 {present}", f"Vc_present n_present 0 {ramp}",
              f"Xabsent 0 n_absent sky130_fd_pr__diode_pw2nd_05v5 {absent}", f"Vc_absent n_absent 0 {ramp}"]
    measures += [".meas tran q_present INTEG i(Vc_present) FROM=1n TO=12n",
                 ".meas tran q_absent INTEG i(Vc_absent) FROM=1n TO=12n"]
    names = [f"q_{node}" for node in devices] + ["q_present", "q_absent"]
    return "\n".join(lines + [".tran 20p 12n"]) + closing(measures, "run"), names


# -----------------------------------------------------------------------------
# Charge runs: every node of a share, ramped together from a source of its own
# -----------------------------------------------------------------------------
# Nodes that a share joins move together, so each source carries only the
# charge of its node to the nodes outside the share, which is the capacitance
# that the charge balance needs.

def charge_windows():
    windows = []
    for column in range(4):
        windows.append((f"d{column}", {"SHARE": 1, "SHAREB": 0, f"CSEL{column}": 1, f"CSELB{column}": 0},
                        DATA_NODES + (f"bl{column}",)))
    windows.append(("r", {"SHARE": 1, "SHAREB": 0}, REF_NODES))
    windows.append(("s", {"SPLIT": 1, "SPLITB": 0}, SPLIT_NODES))
    return windows


WINDOW = 24e-9
SETTLE = 2e-9
RAMP = 12e-9


def charge_deck(header, netlist):
    windows = charge_windows()
    lines = opening("Charge of the share and split nodes of group 0", header, netlist)
    lines += ["VVDD VDD 0 {vdd}", "VVDDG VDDG 0 {vdd}", "CDOUT DOUT 0 20f",
              "Xg0 " + " ".join(pin if pin not in ("VSS",) else "0" for pin in GROUP_PINS) + " group_slice_g0", ""]

    # phase pins: each window switches its own for its length
    for pin in WORD_LINES + PHASE_PINS:
        idle = pin in HIGH_WHEN_IDLE
        changes = []
        for index, (_, pins, _) in enumerate(windows):
            if pin in pins and pins[pin] != idle:
                start = index * WINDOW
                changes += [start + 0.5e-9, start + WINDOW - 0.5e-9]
        lines += driven(pin, pin, logic(changes, idle))

    # node sources
    nodes = sorted({node for _, _, window_nodes in windows for node in window_nodes} | {f"bl{c}" for c in range(4)})
    measures, names = [], []
    for node in nodes:
        points = [(0.0, "0")]
        for index, (window, _, window_nodes) in enumerate(windows):
            if node not in window_nodes:
                continue
            start = index * WINDOW + SETTLE
            points += [(start, "0"), (start + RAMP, f"{{{RAMP_TOP}*vdd}}"), (start + RAMP + 1e-9, f"{{{HOLD_SHARE}*vdd}}"),
                       (start + RAMP + 5e-9, f"{{{HOLD_SHARE}*vdd}}"), (start + RAMP + 6e-9, "0")]
            for step in range(1, RAMP_STEPS + 1):
                name = f"q_{window}_{node}_{step}"
                stop = start + RAMP * step / RAMP_STEPS
                measures.append(f".meas tran {name} INTEG i(Vn_{node}) FROM={start * 1e9:.4f}n TO={stop * 1e9:.4f}n")
                names.append(name)
            name = f"i_{window}_{node}"
            measures.append(f".meas tran {name} AVG i(Vn_{node}) FROM={(start + RAMP + 3e-9) * 1e9:.4f}n "
                            f"TO={(start + RAMP + 5e-9) * 1e9:.4f}n")
            names.append(name)
        points.append((len(windows) * WINDOW, "0"))
        lines.append(f"Vn_{node} xg0.{node} 0 {pwl(points)}")
    lines.append(f".tran 20p {len(windows) * WINDOW * 1e9:.1f}n")
    return "\n".join(lines) + closing(measures, "run"), names


def charge_curves(figures, vdd):
    """{window: {node: (volts, coulombs)}} and {window: {node: leakage in A}}."""
    curves, leakage = {}, {}
    levels = [RAMP_TOP * vdd * step / RAMP_STEPS for step in range(RAMP_STEPS + 1)]
    for window, _, nodes in charge_windows():
        curves[window], leakage[window] = {}, {}
        for node in nodes:
            charge = [0.0] + [-figures[f"q_{window}_{node}_{step}"] for step in range(1, RAMP_STEPS + 1)]
            if any(later <= earlier for earlier, later in zip(charge, charge[1:])):
                raise BenchError(f"charge of {node} in window {window} does not rise with its voltage")
            curves[window][node] = (levels, charge)
            leakage[window][node] = -figures[f"i_{window}_{node}"]
    return curves, leakage


def charge_at(curve, volts):
    """Charge at a level, by the curve's segments. A level up to one step below
    its start (CS1R a few mV below ground once its discharge lets go) takes the
    first segment's slope."""
    levels, charge = curve
    if not 2 * levels[0] - levels[1] - 1e-9 <= volts <= levels[-1] + 1e-9:
        raise BenchError(f"{volts:.3f} V lies outside the charge run")
    for index in range(1, len(levels)):
        if volts <= levels[index] or index == len(levels) - 1:
            low, high = levels[index - 1], levels[index]
            return charge[index - 1] + (charge[index] - charge[index - 1]) * (volts - low) / (high - low)
    raise AssertionError


def capacitance(curve, start, end):
    """Charge over swing of one node between two levels, F; the slope where they meet."""
    if abs(end - start) < 1e-3:
        middle = (start + end) / 2
        start, end = middle - 5e-3, middle + 5e-3
    return (charge_at(curve, end) - charge_at(curve, start)) / (end - start)


def share_level(curves, starts, iterations=30):
    """Level at which the nodes settle, each from its own start, by the charge curves."""
    level = sum(starts.values()) / len(starts)
    for _ in range(iterations):
        caps = {node: capacitance(curves[node], starts[node], level) for node in starts}
        level = sum(caps[node] * starts[node] for node in starts) / sum(caps.values())
    return level, caps


# -----------------------------------------------------------------------------
# Read environment: phase generator, decoder, header, group 0 and the load
# -----------------------------------------------------------------------------

def environment(header, netlist):
    lines = opening("Read path of group 0", header, netlist)
    lines += [
        "Vsupply VDD 0 {vdd}",
        "Xheader HDR_ON CLAMP VDDG CLAMPD VDD 0 power_header",
        "Xphase CLK RD1 RD1N RD2 RD2N RA0 RA1 PREB CS0RST CS0PRE SHARE SHAREB",
        "+ CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3",
        "+ SPLIT SPLITB SAE WLEN VDDG 0 phase_gen",
        "Xdecoder RA2 RA3 RA4 RA5 WLEN " + " ".join(WORD_LINES) + " VDDG 0 row_decoder",
        "Xg0 " + " ".join(WORD_LINES) + " PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3",
        "+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT0 VDD VDDG 0 group_slice_g0",
        "Xothers PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3",
        "+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD VDD VDDG 0 group_load",
        "Xwords " + " ".join(WORD_LINES) + " 0 word_load_g0",
        "Cload0 DOUT0 0 20f",
        "",
    ]
    return lines


def edge(index):
    return FIRST_EDGE + index * PERIOD


def read_sources(words, first_edge=2):
    """Flop stand-ins of a wake and back-to-back reads, READ1 at edges 2, 4, ..."""
    delay = CLOCK_TO_OUTPUT
    half = PERIOD / 2
    starts = [edge(first_edge + 2 * index) for index in range(len(words))]
    lines = [f"Vclk clk_source 0 PULSE(0 {{vdd}} {(FIRST_EDGE - EDGE_TIME / 2) * 1e9:.4f}n "
             f"{EDGE_TIME * 1e9:.4f}n {EDGE_TIME * 1e9:.4f}n {(half - EDGE_TIME) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)",
             f"Rclk clk_source CLK {SOURCE_OHMS}"]
    lines += driven("hdr", "HDR_ON", logic([edge(0) + delay], 0))
    lines += driven("clamp", "CLAMP", logic([edge(1) + delay], 1))
    spans = {
        "RD1": [(start + delay, start + PERIOD + delay) for start in starts],
        "RD1N": [(start + half + delay, start + PERIOD + half + delay) for start in starts],
        "RD2": [(start + PERIOD + delay, start + 2 * PERIOD + delay) for start in starts],
        "RD2N": [(start + PERIOD + half + delay, start + 2 * PERIOD + half + delay) for start in starts],
    }
    for name, pairs in spans.items():
        changes = [time for pair in pairs for time in pair]
        changes = [time for time in changes if changes.count(time) == 1]
        lines += driven(name.lower(), name, logic(changes, 0))
    for bit in range(6):
        changes, level = [], 0
        for start, word in zip(starts, words):
            if (word >> bit) & 1 != level:
                changes.append(start + delay)
                level = (word >> bit) & 1
        lines += driven(f"ra{bit}", f"RA{bit}", logic(changes, 0))
    return lines, [start + PERIOD for start in starts]


def column_deck(header, netlist, words):
    """Transistor read of group 0: every word, GBL and REF at SAE, and the shared levels."""
    lines = environment(header, netlist)
    sources, senses = read_sources(words)
    lines += sources
    lines.append(f".tran 0.2n {(senses[-1] + PERIOD + 2e-9) * 1e9:.1f}n")
    measures, names = [], []
    for index, sense in enumerate(senses, 1):
        for name, node in (("gbl", "xg0.gbl"), ("ref", "xg0.cs0r")):
            measures.append(f".meas tran {name}_{index} FIND v({node}) WHEN v(SAE)='vdd/2' RISE={index}")
        for name, node in (("cs_end", "xg0.gbl"), ("csr_end", "xg0.cs0r")):
            measures.append(f".meas tran {name}_{index} FIND v({node}) WHEN v(SHARE)='0.9*vdd' FALL={index}")
        measures.append(f".meas tran dout_{index} FIND v(DOUT0) AT={(sense + PERIOD - 0.1e-9) * 1e9:.4f}n")
        names += [f"gbl_{index}", f"ref_{index}", f"cs_end_{index}", f"csr_end_{index}", f"dout_{index}"]
    return "\n".join(lines) + closing(measures, "run"), names


def precharge_deck(header, netlist, word):
    """One precharge after wake: every node as SHARE starts, and the share run's start.

    The share run begins SHARE_START before the falling clock edge, so the
    nodes that it starts from are taken at that time (start_*).
    """
    lines = environment(header, netlist)
    sources, senses = read_sources([word])
    lines += sources
    falling = senses[0] - PERIOD / 2
    lines.append(f".tran 0.1n {(falling + 3e-9) * 1e9:.1f}n")
    measures, names = [], []
    # SHARE can blip while the header wakes in some mismatch samples, so the
    # crossing is searched for only within the read.
    for node in ("gbl", "cs0d", "gblr", "cs0r", "cs1r", "bl0", "dbl"):
        measures.append(f".meas tran v_{node} FIND v(xg0.{node}) WHEN v(SHARE)='0.1*vdd' RISE=1 "
                        f"TD={(falling - SHARE_START) * 1e9:.4f}n")
        names.append(f"v_{node}")
    for node in START_NODES:
        measures.append(f".meas tran start_{node} FIND v(xg0.{node}) AT={(falling - SHARE_START) * 1e9:.4f}n")
        names.append(f"start_{node}")
    return "\n".join(lines) + closing(measures, "run"), names


def share_deck(header, netlist, runs, starts, decay_level, vdd):
    """Shares, splits and senses from the last nanosecond of a precharge.

    `starts` sets the share and split nodes and the amplifier's tail where a
    precharge leaves them a nanosecond before the falling clock edge, so PRE
    still holds GBL and GBLR when the run begins, as in a read. Each run, (tag,
    word), reads one word; a present cell pulls the shared level down past
    `decay_level`.
    """
    lines = environment(header, netlist)
    lines += driven("hdr", "HDR_ON", logic([], 1))
    lines += driven("clamp", "CLAMP", logic([], 0))
    lines += driven("clk", "CLK", logic([SHARE_START, SHARE_STOP], 1))
    lines += driven("rd1", "RD1", logic([SHARE_STOP + CLOCK_TO_OUTPUT], 1))
    lines += driven("rd1n", "RD1N", logic([SHARE_START + CLOCK_TO_OUTPUT], 0))
    lines += driven("rd2", "RD2", logic([SHARE_STOP + CLOCK_TO_OUTPUT], 0))
    lines += driven("rd2n", "RD2N", logic([], 0))
    for bit in range(6):
        lines += [f"Vra{bit} ra{bit}_source 0 0", f"Rra{bit} ra{bit}_source RA{bit} {SOURCE_OHMS}"]
    lines.append(".ic " + " ".join(f"v(xg0.{node})={level:.6f}" for node, level in starts.items()))
    lines += ["", ".control", "set num_threads=1"]
    names = []
    high, low = 0.6 * decay_level, 0.6 * decay_level / math.e
    for tag, word in runs:
        lines += [f"alter Vra{bit} dc={vdd * ((word >> bit) & 1):.4f}" for bit in range(6)]
        lines.append(f"tran 0.02n {(SHARE_STOP + SENSE_WAIT) * 1e9:.1f}n")
        measures = {
            "gbl_end": f"FIND v(xg0.gbl) WHEN v(share)={0.9 * vdd:.4f} FALL=1",
            "cs0r_end": f"FIND v(xg0.cs0r) WHEN v(share)={0.9 * vdd:.4f} FALL=1",
            "cs0r_split": f"FIND v(xg0.cs0r) WHEN v(split)={0.1 * vdd:.4f} RISE=1",
            "gbl_sae": f"FIND v(xg0.gbl) WHEN v(sae)={0.5 * vdd:.4f} RISE=1",
            "ref_sae": f"FIND v(xg0.cs0r) WHEN v(sae)={0.5 * vdd:.4f} RISE=1",
            "share_on": f"WHEN v(share)={0.5 * vdd:.4f} RISE=1",
            "share_off": f"WHEN v(share)={0.5 * vdd:.4f} FALL=1",
        }
        if tag.endswith("zero"):
            measures["t_high"] = f"WHEN v(xg0.gbl)={high:.6f} FALL=1"
            measures["t_low"] = f"WHEN v(xg0.gbl)={low:.6f} FALL=1"
        for name, text in measures.items():
            lines.append(f"meas tran {name}_{tag} {text}")
            names.append(f"{name}_{tag}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# -----------------------------------------------------------------------------
# Sense amplifier offset, by binary search on the drawn amplifier
# -----------------------------------------------------------------------------

def offset_deck(header, netlist, common_mode):
    """Offset of group 0's amplifier with GBL and CS0R driven at the reference level.

    As in the offset bench, two runs check that the ends of +-100 mV decide
    opposite ways and halvings close on the input where OUT takes over. Eight
    halvings leave 0.8 mV, so that no step comes closer to the trip point than
    the latch can resolve in its 12 ns at slow and 1.4 V.
    """
    lines = opening("Sense amplifier offset of group 0 at the reference level", header, netlist)
    pins = {pin: ("{vdd}" if pin in HIGH_WHEN_IDLE else "0") for pin in WORD_LINES + PHASE_PINS}
    pins.update({"SPLIT": "{vdd}", "SPLITB": "0"})
    lines += [f".param vcm={common_mode:.6f} vdiff=0", "VVDD VDD 0 {vdd}", "VVDDG VDDG 0 {vdd}", "CDOUT DOUT 0 20f",
              "Xg0 " + " ".join(pin if pin != "VSS" else "0" for pin in GROUP_PINS) + " group_slice_g0"]
    for pin, level in pins.items():
        if pin == "SAE":
            continue
        lines += [f"V{pin} {pin}_source 0 {level}", f"R{pin} {pin}_source {pin} {SOURCE_OHMS}"]
    lines += ["VSAE SAE_source 0 PULSE(0 {vdd} 0.5n 200p 200p 12.3n 30n)", f"RSAE SAE_source SAE {SOURCE_OHMS}",
              "VINP inp_source 0 {vcm + vdiff/2}", f"RINP inp_source xg0.gbl {SOURCE_OHMS}",
              "VINN inn_source 0 {vcm - vdiff/2}", f"RINN inn_source xg0.cs0r {SOURCE_OHMS}",
              "VREP rep_source 0 {vcm}", f"RREP1 rep_source xg0.gblr {SOURCE_OHMS}",
              f"RREP2 rep_source xg0.cs0d {SOURCE_OHMS}", ""]
    control = """.control
set num_threads=1
save xg0.out xg0.outb vddg
set low = -0.1
set high = 0.1
let step = 0
while step < 10
  if step = 0
    set trial = $high
  else
    if step = 1
      set trial = $low
    else
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
  end
  alterparam vdiff = $trial
  reset
  tran 10p 13.0n
  let last = length(time) - 1
  let swing = v(xg0.out)[last] - v(xg0.outb)[last]
  if abs(swing) < 0.5 * v(vddg)[last]
    echo "error: step $&step at vdiff = $trial decided nothing"
    quit 1
  end
  if step < 2
    if step = 0
      if swing < 0
        echo "error: offset above +100 mV"
        quit 1
      end
    else
      if swing > 0
        echo "error: offset below -100 mV"
        quit 1
      end
    end
  else
    if swing > 0
      set high = $trial
    else
      set low = $trial
    end
  end
  let step = step + 1
end
let offset = 1000 * ($low + $high) / 2
echo "offset_mv = $&offset"
.endc
.end
"""
    return "\n".join(lines) + "\n" + control, ["offset_mv"]
