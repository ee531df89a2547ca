.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

====================
Tahsel design notes
====================

Each note records a failure met while the blocks were designed, its cause and
the fix now in the netlist. Figures come from schematic simulations with
``signoff sim``.

1. Sense amplifier
==================

1.1 Standard-threshold stack did not decide at slow
---------------------------------------------------
With tail, input pair and cross-coupled PMOS all of standard threshold, the
latch never resolved 0.57 V against 0.45 V at ss, 1.5 V, -40 C. The standard
PMOS threshold is about 1.09 V there, so the stack had no headroom. The tail
and the cross-coupled PMOS are now low-threshold devices.

1.2 Low-threshold input pair missed the offset target
-----------------------------------------------------
A low-threshold input pair gave 13.6 mV of offset sigma over 20 samples. The
kit's matching coefficient of pfet_01v8_lvt is about twice that of pfet_01v8.
The input pair is standard threshold again.

1.3 Input pair at L = 0.35 um failed every 1 read at slow
---------------------------------------------------------
The reference input sits near V_CS/2, where a long standard PMOS has too
little gate drive at ss and -40 C. The input devices use L = 0.15 um (threshold
about 0.97 V) with W = 10 um a side, which also sets the offset area.

1.4 Latch offset
----------------
The cross-coupled pair added about 5 mV to the input pair's offset (8.3 mV
sigma in all). A larger cross-coupled pair brought it to 6.75 mV over 100
samples at tt.

1.5 DOUT driver leakage while down
----------------------------------
The standard-threshold PMOS of the isolated DOUT driver leaked 27.6 nA a bit at
ff, 85 C, about half of the standby budget over four bits. Both driver PMOS are
now high-threshold devices (0.02 nA).

1.6 Offset search passed an undecided step
------------------------------------------
The first offset deck took a step where neither output fired as a decision.
The deck now reads OUT, OUTB and VDDG at the end of each step and stops without
a figure when the outputs are less than half a supply apart.

1.7 Kickback on the shared nodes
--------------------------------
When SAE fires, the tail node jumps from about the lower input plus a threshold
to VDDG and kicks both inputs. INP (GBL, one capacitor square) moves about twice
as far as INN (CS0R with CS1R, two squares), so on floating inputs the trip
point shifts by -23 mV (slow) to -44 mV (fast) against a 0 read. The plan's
error budget (Table 4) has no line for it. The margin rows measure the
difference at SAE, before the kick, and leave about 500 mV of room, so the
design keeps it as a systematic offset for now.

2. Share network and reference
==============================

2.1 Transmission gates stall near V_CS
--------------------------------------
A DC conductance sweep of one regular-threshold transmission gate at ss and
-40 C bottoms out at 0.21 uS near 0.8 V at 1.5 V, and 0.07 uS near 0.7 V at
1.4 V. At 1.5 V V_CS lies above that zone, but at 1.4 V the share ended 9.3 mV
(data) and 13.7 mV (reference) apart and the split was 21.6 mV short. The
select, share and split gates are low-threshold devices, whose worst
conductance is 7.4 uS at 1.4 V.

2.2 REF above half of V_CS
--------------------------
CS0R carried the junctions of its reset, precharge and share devices, which
CS1R lacked, so REF sat 3.6 to 5.9% above V_CS/2. CS1R now carries tied-off
copies of each device on CS0R, with one diffusion on the node and the other on
VSS. Copies with both diffusions on CS1R counted the junction twice and put REF
0.6 to 1.3% low. A low-threshold PMOS copy with both ends on VDDG leaked
367 nA at fast and raised CS1R by 130 mV.

2.3 Charge injection of the share gates
---------------------------------------
Low-threshold share gates of W = 1 um put +42 mV (tt) and +76 mV (fast) on
GBL when share turned off. Minimum 0.42 um devices bring it to +20 and +36 mV,
and in both reads the injection widens the sense difference.

2.4 Mismatch of the CS0 precharge level
---------------------------------------
A 1/0.15 NMOS precharge gave V_S0 a mismatch sigma of 18.9 mV at slow, since
the device ends PRE in subthreshold. A 2/0.5 device brings it to 3.9 mV and the
REF error sigma from 1.1% to 0.28%.

2.5 CS1R discharge left charge on the split node
------------------------------------------------
A CS1R discharge device of 2/0.5 left -80 mV on CS1R when PRE fell, and REF came
out 6.7% low. The discharge device is minimum size, and with a tied-off 0.42 um
copy beside it CS1R carries the same 0.84 um of reset junction as CS0R.

2.6 REF on a column of present cells
------------------------------------
Each present, off cell adds about 0.15 fF of gate overlap to its bit line that
an absent cell's junction does not. The dummy column holds 16 absent positions,
so against a data column with 15 present cells REF lies 3.1% (slow) to 4.3%
(fast) above half of that column's V_CS, over the 2% budget of the plan. It
costs about 25 mV of a 500 mV margin and is left as it is. Eight off
transistors in the dummy column would centre it to within 2.4%.

3. Control and supply
=====================

3.1 CS0 reset and precharge overlapped
--------------------------------------
With one inverter between them, CS0RST and CS0PRE overlapped by about 50 ps,
so the precharge NMOS and the reset device fought. A chain of three inverters
at L = 0.25 um leaves 52 ps at fast and 218 ps at slow.

3.2 Precharge droop of the gated rail
-------------------------------------
A 160 um header let VDDG droop 51 mV at tt and 61 mV at fast while eight
27 fF nodes recharged (about 2 mA peak). About 12 pF of decoupling would have
been needed, so the header is 300 um of pfet_01v8_hvt instead (37 mV at fast).

3.3 Slow rising phase edges at slow
-----------------------------------
Phase lines rose in 0.32 to 0.40 ns at ss and -40 C. Wider driver PMOS (4 to
8 um) and a stronger SHARE NAND3 bring every edge within 0.29 ns.

3.4 Clamp buffer leakage while down
-----------------------------------
A standard-threshold PMOS in the always-on CLAMPD buffer, off while the macro is
down, leaked about 35 nA at ff and 85 C. It is a pfet_01v8_hvt.

3.5 Word line late from CS0PRE
------------------------------
With WLEN starting at CS0PRE, RD1's 1.3 ns clock-to-output and the 1.5 ns
CS0RST put the word line past its 3 ns budget at slow. WLEN now rises two gates
after PRE, once the predecode has settled, and still falls with SHARE.

3.6 Sense window too short at 1.4 V
-----------------------------------
At 1.4 V, slow, REF sits near 0.49 V, where the sense amplifier's input PMOS is
below threshold, and the latch takes about 5 ns to resolve a 1. SAE fired 4 ns
after the sense edge and fell with the clock, so in 54 of 100 column samples the
sense amplifier output reached only 0.85 V before reset and the output latch
kept the previous 0. SAE now holds through the low half of READ2 (an AOI term of
RD2 and the inverted clock) and falls at the next rising edge, before the next
PRE. All 100 column samples at 1.4 V, slow, then read correctly, and the
sense delay at slow grew from 7.3 to 7.5 ns through the slower AOI gate.

4. Benches
==========

4.1 Whole-macro transient too slow
----------------------------------
With a 20 ps maximum step and reltol of 1e-4, the column bench took 134 s for
212 ns, and the read bench had not finished after 16 minutes. Three changes
brought the read bench to about 5.5 minutes a corner. The benches run with the
default tolerances and a 0.2 ns maximum step, and the column bench's margins
moved by less than 15 mV. The KLU solver halves the time of the whole-macro
transients. The d_cosim devices made ngspice lower trtol to 1 for the whole
circuit, and ``set xtrtol=7`` in the decks that hold them keeps the usual value.

4.2 Sign of the header current
------------------------------
The first power-down deck negated the header fingers' drain currents and
printed -1.6 nA. ngspice gives a PMOS drain current as the current that leaves
the drain, here into VDDG, so the sum is taken as it is.

4.3 Last clock edge cut off by the end of the run
-------------------------------------------------
The read measurement first expected a clock edge at the very end of the run,
found no crossing there and stopped without figures. It now counts only edges
at least a quarter period before the end.

4.4 Node name of the gated rail
-------------------------------
The power-down deck saved v(vddg), which exists only inside the macro, so its
measure failed. It saves v(xdut.vddg).

4.5 Tool versions in CI
-----------------------
.ci/run printed tool versions through head, which closed the pipe early, and
with pipefail the script stopped with exit code 141. It reads them with sed,
which takes the whole output.
