# Tahsel: 64 x 4 charge-sharing mask ROM for SKY130

## 1. Design

Tahsel is a 64-word by 4-bit mask ROM hard macro on SKY130 (sky130A,
sky130_fd_pr devices). It holds a fixed coefficient table and reads through a
charge-sharing bit line (CSBL). The bit line starts each read at ground and
shares the charge of two precharged capacitors, Ccol and CS0, instead of being
precharged to VDD and sensed as it discharges. It works from 1.5 V to 1.95 V
and from -40 C to 85 C with a 50 MHz clock, and sleeps behind a PMOS header
between uses. The datasheet is `doc/datasheet.rst`.

A static NAND decoder drives 16 word lines across a 16 x 16 array of
diffusion-programmed nfet_01v8 cells (a present cell stores 0). The array is cut
into four groups of four columns, one group for each output bit. In each group a
4:1 transmission-gate select joins the addressed bit line to GBL, which carries
Ccol, and a share gate joins CS0, which has been reset and then precharged
towards VDD - Vt. An absent cell leaves GBL at the shared level V_CS, and a
present cell pulls it towards ground. A dummy column with its own Ccol and CS0
shares in the same way, and its CS0 then splits with an equal, discharged CS1
to give REF = V_CS/2. The dummy column holds eight absent and eight off cells,
the mean load of a data column. A bit line is held at ground whenever its
column is not selected. A PMOS-input StrongARM latch compares GBL with REF,
and an output latch holds the bit until the next read. The output latch is
cleared while the clamps are on, so DOUT stays low from wake until the first
read. A SystemVerilog sequencer, clocked by CLK OR PD, runs the two-clock wake
count and the two-clock read.

The macro contains no feedback amplifier and no self-biased block (no bias
current, no reference loop), so it has no stability or start-up requirement.

The block diagram below shows one group and the shared periphery.

```
 CLK PD RD A[5:0]
   |  |  |   |
 +-v--v--v---v-----+ RD1 RD1N RD2 RD2N +------------+   WL[15:0]   +------------------+
 | tahsel_sequencer|------------------>| phase_gen  |              | array_slice_gN   |
 | (SystemVerilog) |  RA  HDR_ON CLAMP | row_decoder|------------->| 16 x 4 cells     |
 +-----------------+--------+          +-----+------+              +--------+---------+
                            |                | PRE CS0RST SHARE SPLIT SAE   | BL[3:0]
 VDD --[power_header]-- VDDG (array and periphery)                 +--------v---------+
                                                                   | column_select    |
 reference: dummy column --> 4:1 select --> GBLR + Ccol_r          | 4:1 TG, BL clamps|
                                       | share                     +--------+---------+
                          CS0R --split-- CS1R              CS0D --share--> GBL + Ccol_d
                            |  (REF)                                         |  (data)
                            +---------------> [sense_amp] <------------------+
                                                   |
                                             [output_latch] --> DOUT[g]
```

## 2. Results

Table 1 gives the figures of one whole run of `.ci/run` on a clean clone with
an empty HOME (2026-12-24, commit 1d58c17, 977 s on 8 cores). The four groups are
drawn, and every transistor bench simulates the netlists that `signoff`
extracts from them (capacitance only). The decoder, the phase generator and
the header are schematics with estimated wire loads, and a column bench
holds one extracted group with the other three as the gate and extracted
wire load of their lines (`group_load`, `word_load_gN`). `signoff` labels the
rows "on the schematic", while its notes name every block simulated from its
SPICE netlist, and no group is among them. The read bench runs the sequencer
as logic in d_cosim, with each output's slow clock-to-output from the flow's
static timing. The power, power-down and sequencer benches run the flow's
routed sequencer as kit-cell transistors with their junction areas and each
net's routed wire. The corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, -40 C, high
R and C) and fast (ff, 1.95 V, 85 C, low R and C). The datasheet
(`doc/datasheet.rst`) gives the energy, the model's records and the crossings
as well.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| wrong bits, all 64 words of the mixed pattern | 0 | 0 | 0 | 0 | read, extracted |
| sense edge to valid DOUT, worst read and bit (ns) | at most 10 | 2.42 | 4.98 | 1.88 | read, extracted |
| GBL above REF at sense enable, worst 1 read (mV) | at least 120 | 562 | 452 | 604 | read, extracted |
| REF above GBL at sense enable, worst 0 read (mV) | at least 120 | 516 | 427 | 539 | read, extracted |
| wake edge to first valid data (clocks) | at most 4 | 4 | 4 | 4 | read, extracted |
| PD pin released 5 ns before an edge, to valid data (ns) | | 67.0 | 69.9 | 66.6 | read, extracted |
| REF against half of V_CS, worst 1 read (%) | at most 2 (project) | 1.52 | 1.82 | 2.12 | read, extracted |
| SHARE low to SPLIT high, smallest (ns) | | 0.25 | 0.46 | 0.19 | read, extracted |
| supply power reading continuously, sequencer in d_cosim (uW) | | 169.7 | 110.9 | 232.9 | read, extracted |
| supply power with the routed sequencer, 16 reads (uW) | at most 250 at tt | 199.4 | | | read_power, extracted |
| header current into the gated rail, down (nA) | at most 500 at fast | | | 1.73 | powerdown, extracted |
| standby supply current, down, routed sequencer included (nA) | | | | 8.42 | powerdown, extracted |
| sense amplifier offset sigma, 100 samples at 0.4 V (mV) | at most 10 | 6.74 | | | sa_offset, schematic |
| misreads of one column, 100 samples, 1.5 V | 0 | | 0 | | column, extracted |
| sense edge to valid DOUT of one column, worst of 100 samples (ns) | at most 6 (project) | | 5.23 | | column, extracted |
| misreads of one column, 100 samples, 1.4 V (stretch) | 0 | | 0 | | column, extracted |
| sense edge to valid DOUT of one column at 1.4 V, worst of 100 samples (ns) | at most 10 (stretch) | | 8.52 | | column, extracted |
| GBL above REF and REF above GBL of one column, 1 and 0 reads (mV) | at least 120 (project) | | 461, 431 | | column, extracted |
| BL, GBL and CS0 spread at the end of share (mV) | at most 10 (project) | | 7.50 | | column, extracted |
| model against transistors, sense difference, worst of 8 reads (mV) | at most 15 | 3.32 | 2.51 | 2.64 | model against extracted |
| smallest MIM capacitor of group 0 (fF) | at least 20 (project) | 26.6 | 31.3 | 22.5 | model_spread, extracted |
| CLK to RD1, RD2 and RA of the routed sequencer (ns) | at most 1.30 (project) | 0.76 | 1.77 | 0.59 | sequencer_timing, kit cells |
| reads of the routed sequencer with a wrong RA or no RD1 or RD2, RD and A at 2 ns set-up and 0 ns hold | 0 (project) | 0 | 0 | 0 | sequencer_hold, kit cells |
| failures of the sequencer's logic bench (163 reads) | 0 | 0 | | | logic, Icarus |
| outputs unknown after reset, PD high from time 0 | 0 | 0 | | | logic, Icarus |
| violations after detailed routing | 0 | 0 | | | flow, sky130hd |
| worst set-up and hold slack, slow library, 5% derate (ns) | at least 0 | | 0.037, 0.701 | | flow, sky130hd |
| worst set-up and hold slack, fast library, 5% derate (ns) | at least 0 | | | 1.656, 0.067 | flow, sky130hd |

The REF row misses its 2% at fast (2.12% on column 1 of every group), and
the sequencer's clock-to-output row misses its 1.30 ns at slow (1.77 ns from
CLK to RA), and both stand in `signoff/pending` (design notes 2.7, 5.11 and
7.9). The split is armed half a clock ahead, so no sequencer output lies in
the sense path, and the sense edge reaches valid DOUT in 4.98 ns at slow on
the whole macro. The column rows at slow take the worst of 100 mismatch
samples. The power row is judged on `read_power`, the whole macro with the
routed sequencer, because the read bench's d_cosim sequencer draws no supply
current. Every planted fault (`fault_circuit`, `fault_circuit_model`,
`fault_logic` and, in the configuration of group 0, `fault_layout`) was
caught in the same run. The four strip configurations
`signoff/group_slice_g0.toml` to `g3.toml` end in SIGNOFF PASS in the same
run, and the macro's `signoff/tahsel.toml` ends in SIGNOFF OPEN, because the
two rows on the pending list are all that failed. Each strip is clean in the
kit's KLayout deck and in Magic's full rules, matches its schematic in LVS,
and measures 1,090 um2 (11.7 um by 92.8 um), against 4,521 um2 for the first
drawn group and an aim of 500 um2.

## 3. Pins

Table 2 lists the macro pins. Inputs come from logic on the same supply and
clock and are sampled at the rising edge of CLK.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz clock, 45% to 55% duty cycle |
| PD | input | power down, high asserted; assertion is asynchronous, release is sampled at a rising edge (the wake edge) and must change from 1 ns after a rising edge to 5 ns before the next; must be high while VDD ramps, because it is the sequencer's only reset |
| RD | input | read request, sampled with A at a rising edge; setup 2 ns, hold 0 ns at the CLK pin |
| A[5:0] | input | word address; setup 2 ns, hold 0 ns at the CLK pin |
| DOUT[3:0] | output | read data, held from one sense edge to the next, low while powered down; 20 fF load each |
| VDD | supply | 1.5 V to 1.95 V, always on |
| VSS | ground | |

A read takes two clocks. RD and A are sampled at the first edge, the bit lines
are precharged while CLK is high and shared while it is low, and the second
edge splits the reference and fires the sense amplifiers, through the clock
alone because the split is armed half a clock ahead. Reads can follow each
other on every second edge. After the wake edge the sequencer spends two clocks
with the header on (the first with the clamps still on), so the first read is
sampled at the second edge after the wake edge and its data is out before the
fourth.

RD and A may change as soon as the rising edge has passed the CLK pin, as they
do from flops on the same clock. The sequencer's flops see a later edge,
through CLK OR PD, and the address flops through a clock gate as well, so the
flow's constraints hold RD and A to a hold of 0 ns and a set-up of 2 ns at the
CLK pin, with a propagated clock. Each of them reaches its flops through two
delay cells, and the `sequencer_hold` bench holds them to the same set-up
and hold on the routed gates as transistors.

## 4. Use

The project needs ngspice (with its XSPICE d_cosim and the Icarus bridge
ivlng), Icarus Verilog, Magic with the sky130A PDK, Netgen, KLayout,
OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`), Python 3 with
numpy, and `signoff`, the sign-off command installed on the design machines.
`signoff` judges every figure against the specification's limits, and only a
run whose last line is `SIGNOFF PASS` is signed off.

Two commands do all the set-up on a fresh machine:

```
make read      # builds the netlists, the sequencer, its flow and the layout, runs the full read at typical and prints its figures
make test      # installs the Python packages and passes the tests
```

`make all` takes the sequencer through the OpenROAD flow once (about 70 s),
because the power-down, power and energy benches simulate its routed gates.
Single benches run with `make column`, `make sa-offset`, `make powerdown`,
`make logic` and `make flow`, and the whole sign-off with `make signoff`.
`make layout` draws the four group strips into `build/gds/` and
`make layout-png` redraws the layout plot. CI runs `.ci/run`, which installs what it uses, builds
everything from source, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`, the list of every
row and part of the specification not yet met or built.

Records too long for CI are make targets, and their results are in the
datasheet: `make crossings` (each block's shortest bench at the corner
crossings, `doc/crossings.rst`), `make model-margin` and `make model-energy`
(the model's read margin over 10,000 draws and its energy against the array
height), `make energy` and `make frame-energy` (the CSBL read beside a
full-swing read, and the energy of one frame), `make sequencer-energy` and
`make read-gates` (the whole read with the routed sequencer as transistors).
The datasheet plots are made by the scripts in `doc/` from runs in `build/`.

## 5. Files

Table 3 lists the project's folders.

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `array_slice_gN`, `group_slice_gN` and `word_load_gN` are written by `tahsel/array.py` from the contents file; `group_load` and `word_load_gN` stand for the other three groups in a column bench; `fullswing_*` is the full-swing read of the energy comparison |
| `layout/group_slice.tcl` | Magic script that draws any group strip (GROUP=0..3) from the kit's device generators |
| `rtl/tahsel_sequencer.sv` | wake and read sequencer, run in ngspice through d_cosim and taken through the flow |
| `model/` | real-number SystemVerilog model of the read path and its drivers |
| `logic/` | Icarus testbenches of the sequencer around the model, and its reset test |
| `flow/` | OpenROAD flow settings, constraints and scripts of the sequencer |
| `benches/` | ngspice decks; the `*_stimulus.spice` files are written by `tahsel/stimulus.py`, and `column_g1.sp` to `column_g3.sp` with their sources by `tahsel/column_decks.py` from `column.sp` |
| `tahsel/` | contents reader, netlist and stimulus generators, measurements, the model and logic benches, the flow's figures and the gate netlist converter |
| `tests/` | pytest tests; `tests/cases/` holds the contents file and test inputs; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations of the macro (kind models) and of the four drawn group strips (kind analog, their shared part in `signoff/common/group_slice.toml`), the specification's limits and the pending list |
| `mk/` | make targets of the model, the logic and the energy benches |
| `crossings/` | configuration of the corner crossings, run outside CI |
| `doc/` | datasheet, design review findings, design notes, crossings, and the plots with their scripts |
