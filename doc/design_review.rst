.. ---------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan, and their cover
.. ---------------------------------------------------------------------------

=============================
Tahsel design review findings
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults that they could
show. The table below lists each fault with its failing case, its severity, the
fix carried by the design and the test or run that covers it. A second reading
of the plan added the cases S1 to S3. One later change to the read sequence,
SAE held until the next rising edge (design note 3.6), has not been through
such a review.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 27 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the sense edge phase_gen still sees RD1 high with CLK high for one
       clock-to-output, so PRE pulses and drains the GBL of a 1 read, and SPLIT
       and SAE fire again at the next edge.
     - blocks every read row
     - RD1N and RD2N, copies taken at the falling edge. PRE is CLK RD1 !RD1N,
       SHARE is !CLK RD1, SPLIT and SAE come from CLK RD2 !RD2N, with gate
       delays for the non-overlap. The d_cosim bridges carry the slow
       clock-to-output.
     - ``benches/read.sp`` at every corner: back-to-back reads, with the phase
       gaps and the PRE and SAE pulse counts printed
   * - R2
     - Ccol sat on GBL while PRE discharged GBL, so the PMOS precharge fought
       the discharge device (about 360 uW) and Ccol never reached VDD.
     - blocks read rows and active power
     - GBL is the Ccol node and is precharged with it. Only the bit lines are
       discharged. The dummy side is built the same way.
     - ``benches/read.sp`` at tt (power_uw, margins)
   * - R3
     - The reference gate sat on CS0_r and the data gate on a discharged node,
       and the dummy had one select against four, so REF landed 100 to 320 mV
       above half of the data side's V_CS at fast.
     - erodes margin_one
     - The reference is a load replica: the dummy column has its own four
       selects with three held off, and gate-only copies of the sense input
       device sit on GBL_r, CS0_d and CS1_r.
     - ``benches/read.sp`` and ``benches/column.sp`` margins at every corner;
       the model's REF error per corner is not built yet
   * - R4
     - With two 1 reads in a row, V_CS lies above what the NMOS precharge
       reaches, so CS0_d keeps the old V_CS while CS0_r restarts, and the data
       side drifts with history.
     - erodes margin, breaks model agreement
     - CS0_d and CS0_r are reset to ground at the start of every precharge
       (CS0RST) and then charged through the NMOS.
     - ``benches/column.sp`` reads 0, 1, 1, 0; the read order holds a 1 after a
       0 and a 1 after a 1 in every group (``tests/test_stimulus.py``)
   * - R5
     - A 3.3 um MIM square is 20.0 fF at the low-capacitance corner and
       18.7 fF at the res-high, cap-low crossing, below the 20 fF floor.
     - misses the capacitor floor at a crossing
     - 3.5 um squares.
     - capacitor values per corner in the model bench, not built yet; the
       crossing targets are not built yet
   * - R6
     - At 45% or 55% duty a half clock is 9 ns, while the plan gave 10 ns to
       precharge and to share.
     - erodes margin
     - Each phase with its gaps fits 8.5 ns at slow.
     - duty-cycle crossing targets, not built yet
   * - R7
     - With PD released just after a rising edge, the first read is out 4.2
       clocks after the PD pin.
     - definition
     - The wake count runs from the rising edge that samples PD low, and the
       pin table gives PD's timing to that edge.
     - ``benches/read.sp`` prints wake_clocks and the time from the PD pin
       with PD released before and after an edge
   * - R8
     - Down at fast with CLK running, the always-on sequencer flops draw about
       13 uA, which no bench sees because d_cosim draws no supply current.
     - standby current in silicon
     - The sequencer's flops are clocked by CLK OR PD.
     - ``benches/powerdown.sp``; the standby figure leaves the sequencer out
       until its gate netlist exists
   * - R9
     - About 310 ngspice runs, three whole-macro reads, a flow and fault reruns
       come to 190 to 220 CPU minutes against 240.
     - erodes the 30 minute aim
     - Short column deck, the offset search inside one run a sample, faults
       aimed at short benches.
     - ``.ci/run`` prints the time of every step
   * - S1
     - At 1.5 V, ss, -40 C both halves of a regular-threshold transmission
       gate turn off near V_CS, so BL, GBL and CS0 stall apart and the read
       looks better than the model predicts.
     - breaks model agreement
     - Low-threshold devices in the select, share and split gates and in their
       replicas (section 2).
     - project row ``share_settle`` on ``benches/column.sp`` at slow
   * - S2
     - RD and A have no hold time at the CLK pin. The companion chip's flops
       change A about 0.2 ns after CLK, while the sequencer's flops see the
       edge later through CLK OR PD and a clock tree, so at fast the next word
       is read.
     - wrong word at fast in silicon
     - The pin table states setup and hold for RD and A, with hold at most
       0 ns at the CLK pin. The flow must be constrained with that minimum
       input delay and a propagated clock.
     - the flow is not built yet, so this case stays on the pending list
   * - S3
     - No configuration requires DRC, LVS or the extracted netlist of the drawn
       group, so a layout error or extracted wiring that costs margin would
       pass.
     - read rows not judged on the layout
     - A configuration of kind analog for group_slice_g0, running the full
       read with the extracted group at all three corners.
     - not built yet; on the pending list until the group is drawn

2. Transmission gates near V_CS
===============================

A DC conductance sweep of one regular-threshold gate at ss and -40 C showed
the dead zone: 0.21 uS near 0.8 V at 1.5 V and 0.07 uS near 0.7 V at 1.4 V. At
1.5 V V_CS came out at 1.07 V, above the zone, and the share settled. At 1.4 V
the share ended 9.3 mV apart on the data side and 13.7 mV on the reference side,
and the split was 21.6 mV short, so the case holds at the low end of the range.
The select, share and split gates and their replicas are now low-threshold
devices (worst conductance 7.4 uS at 1.4 V). The project's row ``share_settle``
holds the spread of BL, GBL and CS0, and of the dummy side, at the end of share
on a 1 read to 10 mV at slow. It measured 0.02 mV.

3. Review of the first circuit
==============================

The first transistor-level macro was read against the specification by a
reviewer who had no part in it, with its clean-clone CI run and its read
waveforms at tt, slow and fast. The table below lists the faults shown, the
fix that the design now carries and the run that covers each. Figures come
from runs of the extracted group 0 unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 27 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - SAE is held to the next rising edge and the column bench sampled DOUT
       19.9 ns after each sense edge, so a mismatch sample that settled after
       10 ns passed every row. The fs corner (higher REF, slower PMOS) was
       never run.
     - erodes sense_delay on real dies
     - The column bench prints the worst sense edge to DOUT crossing
       (``t_sense_ns``), and the project row ``column_sense_delay`` holds it
       to 10 ns over 100 samples at slow. The input pair was not changed,
       because neither case came near the limit on the schematic (7.35 ns
       at slow, 4.24 ns at fs, 1.5 V, -40 C, 100 samples each). With group
       0 drawn and extracted the worst sample at slow takes 9.28 ns (design
       note 5.6).
     - ``benches/column.sp``, row ``column_sense_delay`` in CI; fs at
       1.5 V, -40 C in ``doc/crossings.rst``
   * - F2
     - At fast the power-down bench printed less supply current (1.02 nA)
       than header current (1.63 nA), which cannot be.
     - the gated row judged on an unproven figure
     - Both figures were wrong (design note 4.6). The deck now settles for
       20 us, averages both currents where nothing switches, prints VDDG's
       slope and fails when the supply current is below the header current.
     - ``benches/powerdown.sp`` at fast, row ``powerdown_current``
   * - F3
     - The output latches powered up to 1 and showed it on DOUT when the
       clamps released, and the first read after wake was word 1 (0xF), so
       no DOUT moved.
     - the wake row rested on no transition
     - The output latch is cleared while the clamps are on (XMQCLR). The
       read measurement fails when a DOUT is high between the wake edge and
       the first sense edge, or when the first read after a wake moves no
       DOUT that it should.
     - ``benches/read.sp`` at every corner, ``tests/test_read_post.py``
   * - F4
     - No bench asserted PD outside IDLE.
     - unproven recovery
     - The read bench asserts PD during the share of a read of word 21 and
       checks the first read after the next wake (word 61).
     - ``benches/read.sp`` at every corner
   * - F5
     - A clean-clone CI run took 30 min 6 s, almost all in the column
       bench, before any extracted netlist.
     - breaks the 30 minute aim
     - The column bench holds group 0 and the periphery, with groups 1 to 3
       as the gate load of their transistors (``netlist/group_load.spice``).
     - ``.ci/run`` step times, recorded in the README
   * - F6
     - At tt, phase_gen takes about 3.7 pJ a read against its 1.2 pJ
       budget, and the share networks spend 10 to 25 times a full swing of
       the same bit lines.
     - the datasheet's energy comparison, no row
     - The budget is not met, and the reason is written down (design note
       3.7). The 13 lines that switch on every read carry the gates of four
       groups and about 30 fF of wire each, so they alone need about 2 pJ.
       The energy bench measures 2.60 pJ for phase_gen at tt. The datasheet
       prints both reads simulated side by side and the model's crossover
       height (about 128 rows).
     - ``benches/energy.sp`` (``make energy``), ``make model-energy``,
       datasheet section 6
   * - 2.6
     - REF sat 3 to 4% above half of V_CS for a column with 15 present
       cells, because the dummy column held 16 absent positions.
     - erodes margin_one
     - The dummy column holds eight absent and eight off cells, the mean
       load of a data column.
     - project row ``ref_centring`` on ``benches/read.sp`` at every corner.
       The schematic groups meet it, the drawn group does not (design note
       5.9), and the row stands in ``signoff/pending``

4. Review of the built macro
============================

The macro with group 0 drawn was read as a whole, from its clean-clone CI
run to the layout, the model, the sequencer's flow and the planted faults.
The table below lists what was shown and how the design now answers it.
Findings marked as later work are not taken up by the present design.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 27 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - SPLIT and SAE waited for RD2, so the sequencer's clock-to-output lay
       in the sense delay, and the benches took 1.30 ns for it where the
       flow's static timing gives 2.97 ns.
     - the sense delay row rested on an unproven figure
     - SPLIT is CLK RD1N, armed half a clock ahead, so the sense edge reaches
       SPLIT and SAE through phase_gen alone. The d_cosim wrapper and the
       column bench's sources take each output's larger slow figure, the
       flow's (design note 7.5).
     - ``benches/column.sp``, rows ``column_sense_delay`` and
       ``column_sense_delay_fast`` (100 samples at slow); ``benches/read.sp``
       at every corner
   * - G2
     - At slow a 1 read took 2.37 ns from SAE to OUT and 2.33 ns more to
       DOUT, and 16.9 ns in all at 1.4 V.
     - erodes the sense delay, blocks a 1.4 V mode
     - Wider low-threshold tail and cross-coupled PMOS, output latch set and
       clear sized for a trip near half supply and placed beside the sense
       amplifier, only the isolation device of the DOUT driver high-Vt. The
       pair stays on VDDG, because a pair in its own well on TAIL was slower
       (design notes 1.8 to 1.11).
     - ``benches/column.sp`` steps ``t_sae_out`` and ``t_out_dout``; stretch
       row ``column_sense_delay_low_supply``
   * - G3
     - Group 0 took 4,521 um2, so four groups alone were larger than the flop
       table that the macro replaces.
     - the product's purpose
     - One script draws every group as a compact strip (layout section of
       the datasheet). The strip misses its 500 um2 aim.
     - ``group_slice_gN.area_um2`` of each strip's LVS; the aim stands in
       ``signoff/pending``
   * - G4
     - Bit-line pads faced the GBL pad in the select rows, and CS0R carried
       more wire than CS0D, so REF sat 4.8 to 6.1% high.
     - misses the project's 2% row
     - No bit-line pad faces another column's GBL pad, the dummy side
       repeats the data side's track order, and CS1R's capacitor, feed and
       tracks sit beside CS0R's with a trim patch that matches their wire.
     - row ``ref_centring`` on ``benches/read.sp`` with four extracted groups,
       met at tt and slow, missed at fast (2.10%) and listed in
       ``signoff/pending`` (design notes 2.7 and 5.11)
   * - G5
     - Groups 1 to 3 carried estimates instead of their layout.
     - three bits rested on estimates
     - All four groups are drawn by ``layout/group_slice.tcl`` and extracted
       in every bench that holds them.
     - ``signoff/group_slice_g0.toml`` to ``g3.toml`` (DRC, LVS, read row);
       ``benches/read.sp``
   * - G6
     - The model is judged on the reads that calibrate it.
     - model agreement is a consistency check
     - Later work.
     - not covered yet
   * - G7
     - A missing first precharge still read right in the order 0, 1, 1, 0.
     - a missing precharge went unseen
     - The column bench reads 1, 0, 1, 0. Both margins are held, and the
       sense delay comes from the time DOUT spends wrong, so a misread keeps
       its figures.
     - rows ``column_read``, ``column_margin_one``, ``column_margin_zero``
   * - G8
     - The offset bench decided nothing at 1.4 V, slow.
     - no offset figure at the stretch supply
     - The bench uses the read's SAE window, takes its common mode as a
       parameter and prints the decision time. The 1.4 V record is in design
       note 1.11.
     - ``benches/sa_offset.sp`` (row ``sa_offset_sigma`` at 0.4 V)
   * - G9
     - DOUT is driven high while CLAMP is low with VDDG down at power-on.
     - undefined outputs at power-on
     - The pin tables require PD high while VDD ramps. A power-on clamp is
       later work.
     - not covered yet
   * - G10
     - 8.14 pJ a read with the sequencer.
     - the product's energy
     - Later work (periphery energy).
     - not covered yet
   * - G11
     - The frame comparison mixed Liberty and ngspice leakage.
     - the datasheet's comparison
     - Later work.
     - not covered yet
   * - G12
     - The flow set no minimum output delay and one duty cycle.
     - timing unproven at the analog inputs
     - Minimum output delays from phase_gen's clock buffers, the 55% low
       half for RD1N and the 45% high half for RD2 (design notes 7.7 and
       7.8). Corner parasitics are later work.
     - ``flow`` bench, slack rows
   * - G13
     - The layout fault was caught only through a lost port label, and the
       circuit fault's text described its mechanism backwards.
     - weak planted faults
     - ``fault_layout`` swaps the CSEL1 and CSEL2 gates, which LVS finds by
       its nets. ``fault_circuit``'s text gives the simulated mechanism, and
       its row fails on two misreads.
     - ``[[fault]]`` entries of ``signoff/group_slice_g0.toml`` and
       ``signoff/tahsel.toml``
   * - G14
     - Magic put 339.5 um2 of tap area on one replica PMOS.
     - standby figure
     - Taps are small and apart from the devices. Magic still merges the
       two VSS terminals of each replica gate and reports their shared
       junction on one of them (design note 5.7).
     - ``benches/powerdown.sp`` at fast
   * - G15
     - The routed sequencer was simulated bare, so the power row showed
       233.4 uW against 253.1 uW with its parasitics.
     - breaks the power row
     - Output flops hold the state, the address is clock-gated, no clock
       tree (note 7.9).
     - ``read_power`` at tt
   * - G16
     - RD and A met their 0 ns hold in the Liberty only. On transistors at
       slow the address flops took the next word.
     - breaks every read row at slow
     - Two-cell input chains without dlygate4sd3_1 (note 7.11).
     - ``sequencer_hold`` at every corner

5. Review of the plan beyond the specification
==============================================

Section 10 of the plan (armed sense edge, compact floorplan, energy,
charge-recycling decoder and views) was reviewed by reading and hand
calculation before the group was redesigned.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 27 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A faster pair at the same offset needs four times the gate area on
       five nodes of each group.
     - breaks the energy budget, erodes margin_zero
     - The pair was not grown. Its two fingers hold 0.7% more gate charge,
       and the share networks' energy at tt rose 0.15% (design note 1.8).
     - ``benches/column.sp`` margins; ``make energy``
   * - P2
     - With the flow's 2.97 ns for RD1, PRE's CS0 precharge after the reset
       shrinks, and a half-clock constraint would let RD1 come late.
     - breaks the precharge and word-line budgets
     - RD1, RD2 and RA are held to 3 ns, which leaves 4.79 ns of CS0
       precharge at 45% duty, slow. RD1N is timed against the 55% low half
       with a minimum delay.
     - ``flow`` bench; column bench at 45% and 55% duty (``make crossings``)
   * - P3
     - The same chain that makes CLK to SPLIT short at slow leaves too small
       a SHARE to SPLIT gap at fast.
     - erodes margin_one and REF centring
     - SPLIT's delay is one long NMOS pull-down, about 1.5 times slower at
       slow than at fast (design note 3.9).
     - ``gap_share_split_ns`` of ``benches/column.sp`` and
       ``benches/read.sp`` at every corner
   * - P4
     - phase_gen's own switch gates leave a 1.2 pJ budget below its floor.
     - breaks a budget
     - Later work (budget 1.6 pJ).
     - not covered yet
   * - P5
     - The reservoir decoder saves at most 38 fJ a read at 16 columns.
     - the customer's feature shows a loss
     - Later work.
     - not covered yet
