.. ---------------------------------------------------------------------------
.. datasheet.rst    Tahsel 64 x 4 CSBL mask ROM datasheet
.. ---------------------------------------------------------------------------

=====================================
Tahsel 64 x 4 CSBL mask ROM, SKY130
=====================================

1. Description
==============

Tahsel is a 64-word by 4-bit mask ROM hard macro on SKY130 (sky130A,
sky130_fd_pr devices). Its contents are set by the channel diffusion of the
array cells, so a new table costs one mask. It reads through a charge-sharing
bit line (CSBL). The selected bit line starts each read at ground and shares
the charge of two precharged capacitors, Ccol and CS0. An absent cell leaves
it at the shared level V_CS, a present cell pulls it to ground, and a
StrongARM latch compares it with REF, which a dummy column makes at half of
V_CS. The macro works from 1.5 V to 1.95 V and from -40 C to 85 C with a
50 MHz clock, and it sleeps behind a PMOS header between uses.

The array has 16 rows of 16 nfet_01v8 cells in four groups of four columns,
one group for each output bit. Bit g of word w is held in row w >> 2 and
column 4g + (w & 3) of the array, and a present cell stores 0. A SystemVerilog
sequencer runs the wake count and the two-clock read from the pins.

2. Pins
=======

The pins are listed in the table below. Inputs come from logic on the same
supply and clock.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - clock, 50 MHz, 45% to 55% duty cycle
   * - PD
     - input
     - power down, high asserted; assertion is asynchronous, release is sampled
       at a rising edge of CLK (the wake edge); must be high while VDD ramps,
       because it is the sequencer's only reset
   * - RD
     - input
     - read request, sampled with A at a rising edge of CLK
   * - A[5:0]
     - input
     - word address
   * - DOUT[3:0]
     - output
     - read data, held from one sense edge to the next and low while powered
       down, 20 fF load each
   * - VDD
     - supply
     - 1.5 V to 1.95 V, always on
   * - VSS
     - ground
     -

3. Timing
=========

The timing at the pins is given in the table below. Times are measured at half
of VDD, input edges are 200 ps, and the inputs are driven through 200 ohm.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - CLK period
     - 20
     -
     - ns
   * - CLK high time
     - 9
     - 11
     - ns
   * - RD and A set-up to the rising CLK edge
     - 2
     -
     - ns
   * - RD and A hold after the rising CLK edge
     - 0
     -
     - ns
   * - PD release after the rising edge before the wake edge
     - 1
     -
     - ns
   * - PD release before the wake edge
     - 5
     -
     - ns
   * - sense edge to valid DOUT, 1.5 V to 1.95 V, -40 C to 85 C
     -
     - 10
     - ns
   * - wake edge to the first valid DOUT
     -
     - 4
     - clocks

A read takes two clocks. RD and A are sampled at the first rising edge (the
READ1 edge). The bit lines are discharged and Ccol and CS0 precharged while
CLK is high, and the charge is shared while it is low. The second rising edge
(the sense edge) splits the reference and fires the sense amplifiers, and
DOUT is valid within 10 ns of it. The split is armed half a clock ahead by
the falling-edge copy RD1N, so the sense edge reaches SPLIT and SAE through
the phase generator alone. Reads can follow each other on every second
edge. After the wake edge the sequencer spends two clocks with the header on,
the first with the clamps still on, so the first read is sampled at the second
edge after the wake edge and its data is out before the fourth.

The read sequence at the slow corner (ss, 1.5 V, -40 C) is shown below, from
PD release through the wake and the first three reads (words 1, 62 and 0).
It is the read bench of the CI run given in section 5, with group 0
extracted, plotted by ``doc/plot_read.py``.

.. image:: read_slow.png
   :width: 100%

4. Power-down
=============

PD asserted turns the header off, which cuts VDDG (array and periphery) from
VDD. Always-on switches then hold the bit lines, GBL and Ccol at ground, the
output latch is cleared and DOUT is driven low. The sequencer's flops are
clocked by CLK OR PD, so they hold still while the macro is down. The currents
of the macro held down are given in the table below, from the power-down
bench with the clock running (the four groups extracted, the sequencer as the
routed kit cells in transistors with their junction areas and wire).

.. list-table::
   :header-rows: 1

   * - Current
     - tt (nA)
     - fast (nA)
     - Limit (nA)
   * - through the header into VDDG
     - 0.021
     - 1.73
     - 500 at fast
   * - standby, all of VDD, sequencer included
     - 0.69
     - 8.42
     -

The fast figures are from the CI run of section 5 and the tt figures from the
power-down run of ``make frame-energy`` at commit bf06962 (section 6.2), whose
circuits, flow and benches are those of the CI run.

5. Results
==========

5.1 Corners
-----------

The specification signs the macro off at the three corners of the table
below. The slow and fast corners also take the high and low corners of the
kit's resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
   * - slow
     - ss
     - 1.5
     - -40
     - high
   * - fast
     - ff
     - 1.95
     - 85
     - low

5.2 Figures
-----------

The table below gives the figures of one whole CI run (``.ci/run`` on a clean
clone with an empty HOME, 2026-12-24, commit 1d58c17, 977 s on 8 cores). The four
groups are drawn and extracted by ``signoff`` (capacitance only) in every
transistor bench. The decoder, the phase generator and the header are
schematics with estimated wire loads, and the sequencer runs in d_cosim in
the read bench. The power, power-down and sequencer benches run the flow's
routed sequencer as kit-cell transistors with their junction areas and each
net's routed wire. The source column gives what each figure was simulated on.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Bench, source
   * - wrong bits, all 64 words of the mixed pattern
     - 0
     - 0
     - 0
     - 0
     - read, extracted
   * - sense edge to valid DOUT, worst read and bit (ns)
     - at most 10
     - 2.42
     - 4.98
     - 1.88
     - read, extracted
   * - GBL above REF at SAE, worst 1 read (mV)
     - at least 120
     - 562
     - 452
     - 604
     - read, extracted
   * - REF above GBL at SAE, worst 0 read (mV)
     - at least 120
     - 516
     - 427
     - 539
     - read, extracted
   * - wake edge to the first valid DOUT (clocks)
     - at most 4
     - 4
     - 4
     - 4
     - read, extracted
   * - PD pin released 5 ns before an edge, to valid DOUT (ns)
     -
     - 67.0
     - 69.9
     - 66.6
     - read, extracted
   * - PD pin released 1 ns after an edge, to valid DOUT (ns)
     -
     - 81.0
     - 83.9
     - 80.6
     - read, extracted
   * - REF against half of V_CS, worst 1 read (%)
     - at most 2 (project)
     - 1.52
     - 1.82
     - 2.12
     - read, extracted
   * - SHARE low to SPLIT high, smallest (ns)
     -
     - 0.25
     - 0.46
     - 0.19
     - read, extracted
   * - supply power reading continuously, sequencer in d_cosim (uW)
     -
     - 169.7
     - 110.9
     - 232.9
     - read, extracted
   * - supply power with the routed sequencer, 16 reads (uW)
     - at most 250 at tt
     - 199.4
     -
     -
     - read_power, extracted
   * - header current into VDDG, down (nA)
     - at most 500 at fast
     -
     -
     - 1.73
     - powerdown, extracted
   * - standby supply current, down, sequencer included (nA)
     -
     -
     -
     - 8.42
     - powerdown, extracted
   * - sense amplifier offset sigma, 100 samples (mV)
     - at most 10
     - 6.74
     -
     -
     - sa_offset, schematic
   * - misreads of one column, 100 samples, 1.5 V
     - 0
     -
     - 0
     -
     - column, extracted
   * - sense delay of one column, worst of 100 samples (ns)
     - at most 6 (project)
     -
     - 5.23
     -
     - column, extracted
   * - misreads of one column, 100 samples, 1.4 V (stretch)
     - 0
     -
     - 0
     -
     - column, extracted
   * - sense delay of one column at 1.4 V, worst of 100 samples (ns)
     - at most 10 (stretch)
     -
     - 8.52
     -
     - column, extracted
   * - BL, GBL and CS0 spread at the end of share (mV)
     - at most 10 (project)
     -
     - 7.50
     -
     - column, extracted
   * - model against transistors, sense difference, worst of 8 reads (mV)
     - at most 15
     - 3.32
     - 2.51
     - 2.64
     - model bench, extracted
   * - smallest MIM capacitor of group 0 (fF)
     - at least 20 (project)
     - 26.6
     - 31.3
     - 22.5
     - model_spread, extracted
   * - CLK to RD1, RD2 and RA of the routed sequencer (ns)
     - at most 1.30 (project)
     - 0.76
     - 1.77
     - 0.59
     - sequencer_timing, kit cells
   * - reads of the routed sequencer with a wrong RA or no RD1 or RD2, RD and A at 2 ns set-up and 0 ns hold
     - 0 (project)
     - 0
     - 0
     - 0
     - sequencer_hold, kit cells

The sequencer's own rows come from the same run. The logic bench (Icarus, the
sequencer around the model, 163 reads) found no failure, and the reset test
left no output unknown with PD high from time zero. The OpenROAD flow
(sky130hd, ss_n40C_1v44 and ff_n40C_1v95 with a 5% derate) left no routing
violation, with set-up and hold slack of 0.037 ns and 0.701 ns at the slow
library and 1.656 ns and 0.067 ns at the fast one. Every planted fault was
caught. The routed sequencer takes 1.77 ns from CLK to RA at slow on
transistors, against the 1.30 ns project row, which stands in
``signoff/pending``. With RD and A valid from 2 ns before each READ1 edge to
0 ns after it, the routed sequencer on transistors took every read request
and address right at the three corners (section 5.3 gives the crossings).

At 1.4 V every column sample read correctly, and the slowest took 8.52 ns
from the sense edge to DOUT, inside the 10 ns aim of that supply.

5.3 Crossings
-------------

Each block's shortest bench was also run once, outside CI, at ten crossings of
process, supply, temperature and the resistor and capacitor corners (for
example slow and hot at 1.5 V, fast and hot at 1.5 V, slow transistors with
low capacitors), and the column and read benches at slow with 45% and 55%
duty. Every block read correctly and met its rows at every crossing, except
that the REF error stayed above 2% (4.8% at slow with 45% duty). The tables
are in ``doc/crossings.rst``, with the run that made them.
These crossings were run on the earlier design with group 0 drawn alone,
before the armed sense edge, the faster sense path and the four strips, and
have not been run again since. The column bench at slow with 45% and 55% duty
(``signoff sim`` with ``--at duty=0.45`` and ``0.55``) was run once on the
armed sense edge, with group 0 as its schematic and before the faster sense
path, without a misread, and left 4.79 ns of CS0 precharge after the reset at
45% duty.

The sequencer's hold bench (``sequencer_hold``) ran at the ten crossings and
at ff, 1.95 V, -40 C on the routed gates of commit 1d58c17, and every read
took its request and address right with RD and A at 2 ns set-up and 0 ns
hold.

5.4 Model
---------

A real-number SystemVerilog model of the read path (``model/``) takes Ccol,
CS0, CS1 and the bit line with the gate and junction loads of the data and
reference sides separately, V_S0, the switch charges and the sense offset, all
from short block simulations of the extracted group 0 at the same corner. It
computes V_CS, REF and the sense difference of both values for a column with
any number of present cells. The model bench compares it with eight
transistor reads of group 0 (a 1 and a 0 on each column). The figures are in
the table of section 5.2 (model against transistors).

The read margin over mismatch was taken from the model (``make model-margin``
on the model of commit 46349fd, 10,000 draws, fixed seed), with the offset sigma of 100 sense amplifier
samples at slow (7.03 mV) and the V_S0 and capacitor spreads of 20 mismatch
samples of the model's block runs. The table below gives the sense difference
at SAE over the draws.

.. list-table::
   :header-rows: 1

   * - Case
     - Value
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
     - Mean over sigma
   * - slow, 1.5 V
     - 1
     - 435.7
     - 7.32
     - 407.0
     - 59.5
   * - slow, 1.5 V
     - 0
     - 471.6
     - 7.04
     - 440.4
     - 67.0
   * - slow, 1.4 V
     - 1
     - 403.0
     - 7.32
     - 374.3
     - 55.0
   * - slow, 1.4 V
     - 0
     - 431.4
     - 7.04
     - 400.2
     - 61.3

The offset search of the sense amplifier decides nothing within its SAE pulse
at 1.4 V, so the 1.4 V draws take the offset sigma of 1.5 V.

5.5 Sense amplifier offset
--------------------------

The histogram below shows the input offset of the sense amplifier schematic at
0.4 V common mode over 100 fixed-seed mismatch samples at tt, from the CI run
of section 5.2, plotted by ``doc/plot_offset.py``. The specification allows
10 mV of sigma before any trim.

.. image:: sa_offset.png
   :width: 70%

6. Energy
=========

6.1 Read energy against a full-swing read
-----------------------------------------

The energy bench (``benches/energy.sp``, ``make energy``) reads the same words
with two macros side by side at tt (1.8 V, 27 C). One is the CSBL macro. The
other is a full-swing read of the same array slices, decoder, 4:1 column
select and output latches, whose bit lines are precharged to VDD in the high
half of READ1, discharged by the word line until the sense edge, and sensed by
an inverter with a 0.92 V trip point (``netlist/fullswing_column.spice`` and
``netlist/fullswing_control.spice``). One sequencer, the routed gates in
transistors on a supply of its own, drives both. The stretch is the wake and
16 back-to-back reads (words 1, 62 and 0 to 14, 45% ones), and every bit of
both reads was right. All blocks are schematics here, group 0 included,
because each block's supply pin sits behind its own 0 V source, and the
energies include leakage. The table below gives the energy per read.

.. list-table::
   :header-rows: 1

   * - Energy per read (pJ)
     - tt
     - fast
   * - CSBL read, whole supply
     - 5.40
     - 7.44
   * - CSBL, phase generation
     - 2.18
     - 2.88
   * - CSBL, share networks and references
     - 1.63
     - 2.02
   * - CSBL, sense amplifiers, latches and DOUT drivers
     - 1.37
     - 2.09
   * - CSBL, decoder
     - 0.19
     - 0.40
   * - CSBL, header and array
     - 0.03
     - 0.06
   * - full-swing read, whole supply
     - 1.88
     - 2.57
   * - full swing, control
     - 0.58
     - 0.79
   * - full swing, decoder
     - 0.20
     - 0.41
   * - full swing, bit lines, selects, inverters and latches
     - 0.98
     - 1.18
   * - sequencer, routed gates (drives either read)
     - 1.25
     - 1.62
   * - wake edge to the first read, CSBL (full swing)
     - 4.00 (2.11)
     - 5.62 (2.93)

The blocks of each read add up to its supply energy within 1e-10 %. The
figures come from ``make energy`` at commit bf06962 (sparse solver, the
groups as their schematics), and the fast column from the same bench at the
fast corner. With the sequencer added, a CSBL read takes 6.65 pJ at tt, or
166 uW at 25 million reads a second. The CI run of section 5.2, with the four
groups extracted, gives 169.7 uW in the read bench without the sequencer
(6.79 pJ a read) and 199.4 uW in the power row with it, so the extracted
groups add about 26% to the schematic's 5.40 pJ.

.. image:: energy_per_read.png
   :width: 100%

The CSBL read spends about three times the energy of the full-swing read at
16 rows. Its bit line swings less, but the bit line is small against Ccol and
CS0, and every read recharges both of them on the data side and on the dummy
side. The phase generator is the largest part. Its 13 lines that switch on
every read carry the gates of four groups and about 30 fF of wire each, so
they alone need about 2 pJ a read, against 1.2 pJ in the energy plan (design
note 3.7).

The model extends the comparison to taller arrays (``make model-energy`` on
the model of commit 46349fd, tt, per column with half the reads 0, the bit line scaled from the drawn 16-row
column). The table below gives its figures. CSBL spends less than a full
swing from about 128 rows, where V_CS has fallen to 0.52 V.

.. list-table::
   :header-rows: 1

   * - Rows
     - Cbl (fF)
     - V_CS (V)
     - CSBL (fJ)
     - Full swing (fJ)
   * - 16
     - 21.4
     - 1.135
     - 221.1
     - 34.7
   * - 64
     - 85.6
     - 0.756
     - 241.4
     - 138.7
   * - 128
     - 171.3
     - 0.523
     - 253.8
     - 277.5
   * - 2048
     - 2740
     - 0.051
     - 279.0
     - 4439

.. image:: model_energy.png
   :width: 70%

6.2 Frame energy
----------------

The host chip wakes the macro for each frame, reads its 64 words and powers
it down for the rest of a 33 ms frame. The table below gives the energy of one
frame and, beside it, the leakage over the same frame of the standard-cell
table that the macro replaces (256 sky130_fd_sc_hd__dfxtp_1 and 84 mux4_1, a
64-to-1 select of 16, 4 and 1 mux4_1 for each bit). The macro's figures come
from ``make frame-energy`` at commit bf06962 (the energy bench, schematic, and
the power-down bench, the four groups extracted, at each corner), with the
sequencer's energy added. The table's leakage is the
``cell_leakage_power`` of the kit's Liberty at tt_025C_1v80 and ff_100C_1v95,
the nearest library to the fast corner, which is 15 C hotter than it and
overstates the table's leakage. Only the table's leakage is counted, not its
clock or read energy.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - read energy with the sequencer (pJ)
     - 6.65
     - 9.06
   * - wake energy with the sequencer (pJ)
     - 4.68
     - 6.51
   * - standby current, macro down (nA)
     - 0.69
     - 8.42
   * - one frame: wake, 64 reads, down to 33 ms (nJ)
     - 0.471
     - 1.13
   * - standard-cell table leakage (nW)
     - 3.04
     - 9859
   * - standard-cell table leakage over 33 ms (nJ)
     - 0.100
     - 325

At tt the flop table leaks 0.100 nJ over a frame, about a fifth of the
macro's 0.471 nJ, so at room temperature the table spends less. At the fast
corner the table leaks 325 nJ, about 290 times the macro's frame. The macro's
frame is mostly its reads at tt, and its reads and standby current in about
equal parts at fast.

7. Area
=======

Each group is a strip 11.7 um wide and 92.8 um tall (1090.4 um2, the LVS
area figure of ``signoff/group_slice_g0.toml`` .. ``g3.toml``), drawn by
``layout/group_slice.tcl`` with one outline and the same pin heights for
every group, so that four strips abut. A strip holds the 64 cells of one
group with the dummy column, the five MIM capacitors over the array, then
the column selects, the share network and reference, the sense amplifier
with its replica gates and the output latch, whose set and clear inputs sit
in the sense amplifier's last two rows. The four strips are shown below,
abutted as in the macro. The decoder, the phase generator and the header are
not drawn yet. The OpenROAD flow places and routes the sequencer alone in a
36.1 um square, with 528 um2 of cells at 53% utilisation (the flow of the CI
run at 1d58c17), but it is not yet placed with the strips.

.. image:: group_strips_layout.png
   :width: 60%

8. Not met
==========

The items below are open, and each stands in ``signoff/pending`` or is
written here.

- REF sits within 1.52% (tt) and 1.82% (slow) of half of V_CS, but 2.12%
  below it at fast, against the project's 2% (row ``ref_centring``). The error
  follows the column: column 1, with fifteen absent cells, is the lowest, and
  column 3 the highest through its bit line's coupling to CS1R (design notes
  2.7 and 5.11). At slow it also moves with the sequencer's delays, by 0.4%
  for RD1 and RD2 0.3 ns earlier (design note 7.9). The margins stay above
  420 mV.
- The routed sequencer takes 1.77 ns from CLK to RA at slow on transistors,
  against the project's 1.30 ns (row ``sequencer_clock_to_output``). Larger
  gate, OR and flop sizes give 1.22 ns but move REF at slow to 2.13% (design
  note 7.9). The read bench takes the flow's larger figures in any case.
- Each group strip takes 1,090 um2 against an aim of 500 um2 (section 7).
- The SHARE to SPLIT gap at fast is 0.19 ns in the whole macro, 7 ps short of
  its 200 ps budget (design note 3.9).
- The phase generator takes more than twice its energy budget (design note
  3.7).
- The model's records (margin and energy against rows) and the energy benches
  are outside CI, so their figures are from the runs named in sections 5.4
  and 6, not from the CI run.
- The planted fault that moves a figure of the model (``fault_circuit_model``)
  narrows the capacitors in the layout script of group 0, because the model
  takes its figures from the drawn group. The specification asks for a
  netlist fault there.
