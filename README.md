# Tahsel: 64 x 4 charge-sharing mask ROM for SKY130

## 1. Design

Tahsel is a 64-word by 4-bit mask ROM hard macro on SKY130 (sky130A,
sky130_fd_pr devices). It holds a fixed coefficient table and reads through a
charge-sharing bit line (CSBL). The bit line starts each read at ground and
shares the charge of two precharged capacitors, Ccol and CS0, instead of being
precharged to VDD and sensed as it discharges. With only 16 rows the bit line
is small against those capacitors, so on every 1 read it rises from 0 to about
0.74 VDD, and most of the read energy goes into recharging Ccol and CS0 rather
than the bit line. It works from 1.5 V to
1.95 V and from -40 C to 85 C with a 50 MHz clock, and sleeps behind a PMOS
header between uses.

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
and an output latch holds the bit until the next read. The output latch is cleared while the clamps are on,
so DOUT stays low from wake until the first read.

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
an empty HOME (2026-12-23, commit c351e34, 832 s on 8 cores). Group 0 is the
drawn layout in every bench, as the netlist that `signoff` extracts from it
(capacitance only). Groups 1 to 3 and the periphery are schematics, and groups
1 to 3 carry wire estimates taken from the extracted group 0. `signoff` labels
these rows "on the schematic", while its notes name every block simulated from
its SPICE netlist, and group 0 is not among them. The
real-number model is not built. The corners are tt (1.8 V, 27 C), slow (ss,
1.5 V, -40 C, high R and C) and fast (ff, 1.95 V, 85 C, low R and C).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| wrong bits, all 64 words of the mixed pattern | 0 | 0 | 0 | 0 |
| sense edge to valid DOUT, worst read and bit (ns) | at most 10 | 3.60 | 8.25 | 3.13 |
| GBL above REF at sense enable, worst 1 read (mV) | at least 120 | 532 | 434 | 573 |
| REF above GBL at sense enable, worst 0 read (mV) | at least 120 | 581 | 470 | 629 |
| wake edge to first valid data (clocks) | at most 4 | 4 | 4 | 4 |
| PD pin released 5 ns before an edge, to valid data (ns) | | 68.6 | 73.2 | 68.0 |
| PD pin released 1 ns after an edge, to valid data (ns) | | 82.6 | 87.3 | 82.0 |
| REF against half of V_CS, worst 1 read (%) | at most 2 (project) | 5.2 | 4.8 | 6.1 |
| supply power, reading continuously (uW) | at most 250 at tt | 153.7 | 101.9 | 206.1 |
| header current into the gated rail, down (nA) | at most 500 at fast | | | 1.72 |
| standby supply current, down, sequencer left out (nA) | | | | 2.07 |
| sense amplifier offset sigma, 100 samples at 0.4 V (mV) | at most 10 | 6.78 | | |
| misreads of one column, 100 samples, 1.5 V | 0 | | 0 | |
| sense edge to valid DOUT of one column, worst of 100 samples (ns) | at most 10 (project) | | 9.28 | |
| misreads of one column, 100 samples, 1.4 V (stretch) | 0 | | 0 | |
| BL, GBL and CS0 spread at the end of share (mV) | at most 10 | | 1.20 | |

The REF row misses its 2% on the drawn group alone (groups 1 to 3 lie within
1.1%), and it stands in `signoff/pending` (design note 5.9). At
1.4 V every sample still reads correctly, but the slowest takes 16.9 ns from
the sense edge to DOUT, so the stretch row holds only because SAE is held to
the next rising edge. The phase gaps, the pulse counts and the crossings of
the specification's ranges are in `doc/crossings.rst`.

The drawn configuration `signoff/group_slice_g0.toml` ends in SIGNOFF PASS in
the same run. Group 0 is clean in the kit's KLayout deck and in Magic's full
rules, matches its schematic in LVS (170 devices, 40 ports), measures 4521 um2
(39 um by 116 um, the LVS area figure) and reads 0, 1, 1 and 0 through the
column bench at all three corners. The four groups with the decoder, phase
generator and header are estimated at about 0.022 mm2. The layout is shown in
`doc/group_slice_g0_layout.png`.

The power figure counts the macro's transistors. The sequencer runs as logic
in d_cosim and draws no supply current in simulation, so its share (about
0.5 pJ a read in the plan's budget) is not in the figure, nor in the standby
current. A single bench can be rerun with `make read` (tt, or `CORNER=slow`),
`make column`, `make column-low`, `make sa-offset` and `make powerdown`.

## 3. Pins

Table 2 lists the macro pins. Inputs come from logic on the same supply and
clock and are sampled at the rising edge of CLK.

| Pin | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz clock, 45% to 55% duty cycle |
| PD | input | power down, high asserted; assertion is asynchronous, release is sampled at a rising edge (the wake edge) and must change from 1 ns after a rising edge to 5 ns before the next |
| RD | input | read request, sampled with A at a rising edge; setup 2 ns, hold 0 ns at the CLK pin |
| A[5:0] | input | word address; setup 2 ns, hold 0 ns at the CLK pin |
| DOUT[3:0] | output | read data, held from one sense edge to the next, low while powered down; 20 fF load each |
| VDD | supply | 1.5 V to 1.95 V, always on |
| VSS | ground | |

A read takes two clocks. RD and A are sampled at the first edge, the bit lines
are precharged while CLK is high and shared while it is low, and the second
edge splits the reference and fires the sense amplifiers. Reads can follow each
other on every second edge. After the wake edge the sequencer spends two clocks
with the header on (the first with the clamps still on), so the first read is
sampled at the second edge after the wake edge and its data is out before the
fourth.

RD and A may change as soon as the rising edge has passed the CLK pin, as they
do from flops on the same clock. The sequencer's flops see a later edge, through
CLK OR PD and a clock tree, so the sequencer must meet a hold of 0 ns at the pin.
The simulated sequencer has no clock tree, and the flow that will time it is
not built yet, so this hold figure is a requirement that nothing checks yet.

## 4. Use

The project needs ngspice (with its XSPICE d_cosim and the Icarus bridge
ivlng), Icarus Verilog, Magic with the sky130A PDK, Netgen, KLayout, Python 3
with numpy, and `signoff`, the sign-off command installed on the design
machines. `signoff` judges every figure against the specification's limits,
and only a run whose last line is `SIGNOFF PASS` is signed off.

Two commands do all the set-up on a fresh machine:

```
make read      # builds the netlists, the sequencer and the layout, runs the full read at typical and prints its figures
make test      # installs the Python packages and passes the tests
```

Single benches run with `make column`, `make column-low`, `make sa-offset` and
`make powerdown`, and the whole sign-off with `make signoff`. `make layout`
draws group 0 into `build/gds/`, `make layout-png` redraws the layout plot,
and `make crossings` runs each block's shortest bench at the corner crossings
(`doc/crossings.rst`). CI runs `.ci/run`, which installs what it uses, builds
everything from source, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`, the list of every
row and part of the specification not yet met or built.

## 5. Files

Table 3 lists the project's folders.

| Path | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `array_slice_gN` and `group_slice_gN` are written by `tahsel/array.py` from the contents file; `group_load` stands for groups 1 to 3 in the column bench |
| `layout/group_slice_g0.tcl` | Magic script that draws group 0 from the kit's device generators |
| `rtl/tahsel_sequencer.sv` | wake and read sequencer, run in ngspice through d_cosim |
| `benches/` | ngspice decks of the read, column, offset and power-down benches; the `*_stimulus.spice` files are written by `tahsel/stimulus.py` |
| `tahsel/` | contents reader, netlist and stimulus generators, the read measurement and the crossings table |
| `tests/` | pytest tests; `tests/cases/mixed_pattern.hex` is the contents file; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations of the macro (kind models) and of the drawn group 0 (kind analog), the specification's limits and the pending list |
| `crossings/` | configuration of the corner crossings, run outside CI |
| `doc/` | design review findings, design notes, crossings and the layout plot |
