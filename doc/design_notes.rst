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

1.8 Slow 1 read at slow
-----------------------
At ss, 1.5 V, -40 C the 1 read took 1.33 ns from SAE to OUT and 1.39 ns from
OUT to DOUT, each measured between half-supply crossings on the column bench
with group 0 as its schematic and 4 fF on OUT and OUTB (2.37 and 2.33 ns with
the drawn group's 14.5 fF). The pair leaks TAIL down to about 0.9 V during
share. The 3 um tail needed about 0.2 ns to bring it back, and until then the
reference device, with REF at 0.47 V, hardly conducted. After that the
reference device alone charged XN and OUT near its threshold.

The tail is now 8 um and the enable NMOS 2 um, and each input device has two
fingers on one drain. The shorter integration raised the offset sigma, which a
6 um cross-coupled PMOS pair (4 um before) brings back below 6.78 mV. The
table below gives the steps, with SAE to OUT from the column bench at slow and
the offset sigma of 100 samples at tt and 0.4 V. The output latch of note 1.10
is in every row. The input devices keep their gate area, so the five shared
nodes keep their load (two fingers hold 0.7% more gate charge over the share
swing than one).

=====================================================  ================  ============
Sense amplifier                                        SAE to OUT (ns)   Offset (mV)
=====================================================  ================  ============
3 um tail, one finger a device, 4 um cross PMOS        1.33              6.78
12 um tail, 2 um enable NMOS, drain area halved        0.97              6.90
as above, two fingers a device                         0.85              6.95
as above, 6 um cross PMOS                              0.91              6.78
8 um tail, replicas with two fingers (as built)        0.93              6.74
=====================================================  ================  ============

A 1 um cross-coupled NMOS pair (2 um before) saved about 0.05 ns but raised the
offset to 7.16 mV. A 12 um tail instead of 8 um saves 0.02 ns but adds about
0.2 pJ a read at tt over four groups by its gate charge alone, because SAEB
swings the tail gate on every read. At 1.4 V, slow, SAE to OUT is 1.74 ns (2.48 ns before) and the
nominal sense delay 7.38 ns (9.32 ns before). Over 100 mismatch samples of the
column bench no read fails, SAE to OUT spans 0.88 to 1.02 ns and the sense
delay reaches 5.17 ns at slow, and 7.86 ns at 1.4 V.

The speed is paid for in energy. The energy bench at tt (group 0 as its
schematic) gives the sense amplifiers, latches and DOUT 1.37 pJ a read against
1.12 pJ before, most of it in the tail gate, and phase generation 2.25 pJ
against 2.24 pJ through the wider enable NMOS on SAE. The share networks and
references take 1.621 pJ against 1.618 pJ. The 0.15% rise is most likely the
larger gate charge of the two-finger input devices and replicas, 0.7% on each
of the five gates.

1.9 Input pair in a well tied to TAIL
-------------------------------------
An n-well tied to TAIL removes the pair's body effect, but TAIL stays within
25 mV of VDDG while the pair decides, so little is gained there. During share
the well sits with TAIL near 0.85 V, and when SAE fires it follows TAIL up and
couples through the gate into both inputs. GBL and CS0R rose by about 60 mV,
against 7 and 23 mV with the well on VDDG, and the higher REF slowed the
reference device. With an estimated 25 um2 well junction on TAIL, SAE to OUT rose
from 0.95 to 1.14 ns, and to 1.37 ns with the replicas in the same well, since
the CS1R replica then kicks REF too.

The replicas must share the pair's body to match its gate charge. The table
below gives the gate charge of one 5 um input device and of one replica over
the two share swings at slow, with the real device's source at its share
level of TAIL (0.91 V with the well on VDDG, 0.84 V in the well).

=========================================  ===============  ===============
Device                                     0.47 to 0.95 V   0.95 to 1.5 V
=========================================  ===============  ===============
input device, body VDDG                    1.35 fC          1.72 fC
replica, body VDDG                         -1.0%            -0.4%
input device, body TAIL                    1.57 fC          2.17 fC
replica, body VDDG, against it             -15.2%           -21.3%
replica, body TAIL, against it             -0.9%            -0.2%
=========================================  ===============  ===============

The pair and the replicas therefore stay on VDDG. With two fingers on both
sides the replicas match within 1.2% at slow and 5.3% at tt over the same
swings.

1.10 Output latch and DOUT driver slow
--------------------------------------
The NOR latch had 0.84 um series PMOS against 0.42 um set and clear NMOS, and
the DOUT driver had two high-threshold PMOS in series. The set and clear NMOS
are now 1 um against 0.42 um PMOS, which moves the static trip from 0.81 to
0.73 V at slow (0.88 to 0.78 V at tt, 1.8 V). Only the ISO-gated PMOS of the
driver stays high threshold, because QB sits low while VDDG is down and leaves
the QB-gated PMOS on, so the ISO device alone sets the stack's leakage. The
QB-gated pull-down NMOS is 1 um for the falling DOUT of a 0 read. OUT to DOUT
is 0.71 ns at slow (1.39 ns before). The power-down bench at fast gives
14.60 nA of standby and 1.73 nA through the header, as before.

1.11 Offset search decided nothing at 1.4 V
-------------------------------------------
The offset deck fired SAE for 2.6 ns and read the outputs at 3 ns, while a read
holds SAE for about 17 ns, so at 1.4 V, slow, every sample stopped on an
undecided step. It also ran only at 0.4 V, below REF. Each step now holds SAE
for 17 ns and is read just before SAE falls, the common mode is the parameter
vcm (0.4 V by default, for the locked row), and the deck prints decide_ns, the
slower decision of the two range ends (100 mV either way), from SAE at half
supply until OUT and OUTB are half a supply apart. The old and new decks give
6.78 mV on the old sense amplifier at tt.

The records below come from 100 samples each. REF is taken from the column
bench at the same corner.

========================  =========  ===============  ===============  ==========
Corner                    vcm (V)    Offset (mV)      decide_ns        Undecided
========================  =========  ===============  ===============  ==========
tt, 1.8 V, 27 C           0.4        6.74             0.26 to 0.27     0
ss, 1.4 V, -40 C          0.431      7.01             0.85 to 0.99     0
========================  =========  ===============  ===============  ==========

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

2.7 CS1R lifted while CS0 charged
---------------------------------
When PRE left the group, the CS1R discharge moved to CS0RST, the first
1.5 ns of the precharge. CS1R then floated while CS0D and CS0R charged to
V_S0, and their extracted coupling into it (3.3 and 2.0 fF) lifted it by about
70 mV, so REF sat 5 to 7.3% above half of V_CS (read bench at slow, four
groups extracted). The discharge now takes its gate from CS0PRE, so CS1R is
held at ground until the precharge ends, as it was under PRE. The device
stays minimum size for its channel charge when CS0PRE falls. REF then sat
2.5 to 4.5% low on column 0, from CS1R's wire (note 5.11).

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

3.7 Phase generator energy above its budget
-------------------------------------------
The energy plan gave phase generation 1.2 pJ a read at tt. The energy bench
(tt, group 0 extracted, 16 back-to-back reads) measures 2.60 pJ for phase_gen
out of 5.55 pJ a read. A column bench run at tt with phase_gen on its own
supply branch (words 0 and 12, groups 1 to 3 as their gate load) drew
3.17 pJ a read, which splits as follows:

- the output stages of the 13 lines that switch on every read took 2.4 pJ
- the clock buffers, delay chains and decode gates took about 0.8 pJ
- with the 20 fF distribution estimates removed, the total fell by 0.86 pJ

Each of these lines carries the switch or select gates of four groups, about
10 fF of wire inside each group (group 0's extraction gives 8 to 21 fF), and the
20 fF estimate for the run across the groups. The estimate does not overstate the wire,
because groups 1 to 3 carry no control-line wire of their own. The lines alone
need about 2 pJ at 1.8 V with ideal drivers, so the 1.2 pJ budget cannot be met
with the present switch sizes. The largest single load is CS0PRE (about 97 fF
of precharge gates), whose width keeps the data and reference V_S0 together
(note 2.4), so it was not cut. phase_gen is unchanged, the budget stays unmet,
and the power rows hold at tt (153.7 uW, and 218.7 uW with the routed
sequencer, against 250 uW).

3.8 Sense edge behind the sequencer
-----------------------------------
SPLIT and SAE started from CLK RD2 !RD2N, so RD2's clock-to-output lay in the
sense delay, and CLK to SPLIT took 1.74 ns at slow in the read bench. That
clock-to-output was itself in doubt (note 7.5). SPLIT is now CLK RD1N. RD1N
is high from the middle of READ1 to the middle of READ2, so CLK RD1N is
exactly the high half of READ2 and the sense edge comes through phase_gen
alone. SAE is still held to the next rising edge by RD2 !CLK (note 3.6).
phase_gen no longer decodes RD2N, but the sequencer keeps it, because the
full-swing comparison control still uses it. The column bench gives one SPLIT
a read for back-to-back reads, for a read after IDLE and for the first read
after the clamps release, and PREB stays within 10 mV of the supply at the
sense edge.

3.9 SHARE to SPLIT gap against CLK to SPLIT
-------------------------------------------
Behind the old late clock (two inverters at L = 0.8 um), SPLIT came 1.55 ns
after the CLK pin at slow, with a SHARE to SPLIT gap of 0.99 ns at slow and
0.43 ns at fast. The long PMOS's rise is about 2.5 times slower at slow than
at fast, so each 100 ps of gap at fast cost about 250 ps at slow. The late
clock is now the pull-down of one NMOS at L = 2 um, which is only about 1.5
times slower at slow, followed by a short inverter, and the SPLIT NAND takes
it directly. The first clock inverter is twice as wide, so SHARE turns off
0.12 ns sooner. CLK to SPLIT is 0.94 ns at slow, and the gap is 0.50 ns at
slow, 0.29 ns at tt and 0.23 ns at fast.

These gaps come from the column bench, whose SHARE line carries the other
groups as lumped load. The read bench with the four groups extracted gives
0.46 ns at slow, 0.25 ns at tt and 0.19 ns at fast, so the gap at fast falls
7 ps short of its 200 ps budget. No read misses there (REF 2.10% from half of
V_CS at worst), and an interlock of SPLIT on SHARE taken at the line's far end
is the fix that remains.

3.10 Split not settled at SAE
-----------------------------
With SPLIT to SAE cut to 1.0 ns at slow, CS0R and CS1R were still 10 mV apart
when SAE rose. Near 0.47 V the split gate conducts through its NMOS alone,
and the split settles with a time constant of about 0.18 ns at slow. The
second stage of the SAE delay is now at L = 0.65 um, which gives 1.20 ns and
leaves 3.7 mV as SAE starts to rise.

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

4.6 Standby current below the header current
--------------------------------------------
The power-down deck printed 1.02 nA of supply current and 1.63 nA through the
header at fast, which cannot be, because the header draws from that supply.
Both figures were wrong. The supply current was averaged across clock and
address edges, whose spikes of about 2 uA left about 1 nA of integration
error in a 100 ns window, and the macro had not come to rest (VDDG settles in
about 5 us at fast). The header figure summed the channel currents only and
missed the junction current and GIDL. The deck now holds every pin still for
20 us, averages both currents over the last 0.5 us, prints VDDG's slope and
fails when the supply current is below the header current. It then gives
1.73 nA through the header and 2.04 nA from the supply at fast.

4.7 Header as one device
------------------------
The deck named the header's thirty fingers one by one, so a finger added to
the netlist would have been missed. The header is one device with nf=30. It
leaks about 7% less than thirty separate 10 um devices, because the model's
threshold term takes the total width, and its on-current is within 0.15%.

4.8 Gate load of the other groups in the column bench
-----------------------------------------------------
With every CS0PRE load copy on VSS, the CS0PRE edges at slow came out 20 to
36% slower than with the real groups. The real precharge device's source
follows CS0 up, so its channel is only partly formed. One copy sits on VSS and
five on VDDG, which brings the 50% crossings within 12 ps of the four-group
deck. Dropping groups 1 to 3 saved only 20 to 28% of a sample's time, because
group 0 and the periphery take most of it.

4.9 REF low in the schematic-only groups
----------------------------------------
After the dummy column took the mean load of a data column, group 0 read REF
within 1.1% of half of V_CS, but groups 1 to 3 sat 1.3 to 2.9% low. Their
wire estimates put 4 fF on GBL and none on GBLR. The estimates of the
schematic-only groups now come from the extracted group 0 for every net of
the read path, GBLR included.

5. Layout
=========

5.1 Generator calls broken by a helper procedure
------------------------------------------------
A helper procedure of the layout script named ``snap`` replaced Magic's own
command, which the kit's generators call, and every generator stopped with
"wrong # args". The procedure is now ``on_grid``.

5.2 Array sources open
----------------------
LVS found 40 open cell sources. Their metal stopped 0.015 um short of the tap
rail. The source straps now reach into the rail.

5.3 Absent-cell junction
------------------------
The schematic gave an absent cell a 0.0609 um2 junction, the share of a drain
shared between two rows. The generator draws every cell with its own source
and drain, and its smallest pw2nd diode is 0.45 um square. The schematic takes
the drawn figures (0.1218 um2 for a cell's drain, 0.2025 um2 for an absent
cell). An absent cell's larger diode roughly makes up for the gate overlap
that a present cell adds, so the bit line still carries about the same load
for either value.

5.4 MIM straps and metal1 slips
-------------------------------
The capacitor straps ran within 1.2 um of a bottom plate (capm.2b) and
1.34 um of a MIM (capm.11) and were moved. A word-line via pad reached
0.03 um below a gate contact, a gate tie had a 0.015 um step and a via pad
stuck out from a 0.29 um rail. Each was redrawn.

5.5 Coupling between the shared nodes
-------------------------------------
Parallel straps first coupled 7 fF between GBL and CS0D, 2.4 to 4.6 fF from
CS0R to OUT, and 9 fF between CS0R and CS1R. Ccol's plate now leaves at the
top and the lower capacitors' plates outwards, the split switch sits beside
the share devices, and 1 um gaps beside the sense amplifier carry the CS0
straps. A VSS shield also cut the OUT coupling but added 5 fF to CS0R alone
and unbalanced the split, so it was dropped. CS0R and CS1R now carry 17.6 and
17.7 fF of wiring.

5.6 Sense delay of the extracted group
--------------------------------------
The drawn OUT and OUTB carry 14.5 fF of wiring each, against the 1 fF that the
schematic estimated, and the latch regenerates more slowly. At slow the
column bench's sense delay rose from 6.6 ns (schematic) to 8.1 ns, and the
worst of 100 mismatch samples is 9.28 ns against the 10 ns row (clean-clone
CI run at commit c351e34). Shorter
OUT and OUTB routes, or a stronger cross-coupled pair, would win back about
1.5 ns.

5.7 Tap area on one transistor
------------------------------
Magic adds the area of the p-taps to the junction of a VSS-connected
p-diffusion when it sums junction areas, so in the extracted netlist one
CS1R replica PMOS carries as=330 um2 and ps=1804 um. It adds a junction of
about 0.5 pF from VSS to VDDG that the silicon does not have. It comes from
the kit's extraction rules.

The group strips draw small taps at the latch-up spacing, apart from the
devices, and the false area is gone. Magic still merges the two VSS terminals
of each replica gate into one, and gives one finger all the p-diffusion on
VSS inside the VDDG well (as = 15.4 um2 and ps = 124 um, against 13.1 um2 of
replica pads). That junction lies between VSS and VDDG. While the macro is
down VDDG sits near 0 V, so the power-down figures carry no false leakage,
and in a read the junction adds a few fF to the gated rail.

5.8 Floating bit lines below ground
-----------------------------------
With group 0 extracted, the column and read benches stopped with "timestep
too small" at tt and fast during the first share. An unselected bit line
floated after its discharge device turned off with PRE, and on a 0 read the
falling GBL and selected bit line coupled it (about 0.8 fF and 3 fF of
extracted wiring) to about 0.12 V below ground. The kit's model of the small
absent-cell diode failed to converge near 0.1 V of forward bias, whatever the
solver options (gear or trapezoidal, KLU or not, reltol, itl4, gmin, rshunt,
cshunt). Each bit line's discharge device now takes its gate from the complement
of its own select (CSELB0 to CSELB3, CSELBR for the dummy), so a bit line is
held at ground whenever it is not selected, not only during precharge. The
discharge turns off one inverter after the select turns on, which costs a 1
read about 35 mV of margin at slow (459 mV against 493 mV). PRE loses 32 gate
loads across the four groups.

5.9 REF above half of V_CS in the drawn group
---------------------------------------------
The drawn group's REF sits above half of V_CS by 2.1, 2.4, 3.8 and 5.2% on
columns 0 to 3 at tt (read bench, 6.1% worst at fast), against 1.1% or better
in the schematic groups. On column 0 at slow it moved from -0.8% to +1.7%
when the unselected bit lines were held at ground (note 5.8), so the grounded
neighbours load the data side more than the dummy side. The error does not
follow the extracted coupling of each column's bit line and GBL to its
grounded neighbours, though, which is largest for columns 1 and 2. A longer
discharge device (L = 1 um) changed nothing, which rules out the select
overlap. The cause is not found yet. The margins keep more than 430 mV
against the 120 mV rows.

The model bench's share runs (section 6) and the extraction give the cause.
As share ends, the select opens and the selected bit line is discharged by
its own discharge device, so it falls from V_CS to ground. Its extracted
coupling to GBL is 0.31, 0.83, 1.01 and 2.22 fF on columns 0 to 3, so GBL is
kicked down by up to 2.5 fC (about 43 mV on column 3) after share, while the
sense amplifier's REF input (CS0R) is already cut from the dummy side and sees
no such kick. The share runs give the charge left on GBL as share ends as
+0.70, -0.51, -0.73 and -2.09 fC on columns 0 to 3 at tt (1 reads), which
follows those couplings (CSELB0 couples 0.44 fF to GBL, against 0.07 fF for
the others, and lifts column 0). The remaining 2% on column 0 comes from the
dummy side. Its V_CS is about 1% above the data side's (CS0R carries 24.0 fF
besides its capacitor in the share against 20.5 fF on CS0D, mostly extracted
wire), and the split adds about 0.9% (CS0R 52.4 fF against CS1R 52.0 fF, and
+0.32 fC of split charge). Closing the row needs the bit lines routed away
from GBL, or their discharge held off until the sense, and the CS0R wiring
matched to CS0D.

As a third try, the select rows' tracks were reordered with GBL at the edge
and a VSS track between it and the bit lines, and the group was extracted
again (``make layout``, ``signoff extract``). The bit-line couplings to GBL
fell only to 0.35, 0.87, 0.90 and 1.43 fF, and CSELB0's to 0.11 fF, so most of
the coupling lies outside the select rows. The change was not kept, and the
row stays open with its best figure.

5.10 OUT and OUTB wire of the fingered sense amplifier
------------------------------------------------------
The faster sense path was sized with 4 fF on OUT and OUTB, but the strip gave
them about 21 and 18 fF, because the latch sat two rows below the sense
amplifier and the OUT straps took the first free slot at the strip edge. The
latch's set and clear devices (MQP1, MBP1, MQN1, MBN1) now sit in the
cross-coupled row and the reset row, OUT and OUTB have the tracks next to the
devices and choose their strap slots before the shorter straps, and the
cross-coupled pair is drawn in fingers (three of 2 um for each PMOS, two of
1 um for each NMOS). OUT and OUTB carry 9.8 and 10.2 fF of extracted wire.
The rest comes from the row scheme itself (two rows of gate and pad tracks
joined by a metal3 strap of about 12 um) and from the interleaved XP and XN
pads of the fingered pair, so the 4 fF of the sizing runs needs a hand-drawn
latch cell. The speed figures of the sense path stand
on 4 fF until the column bench is run on the extracted group.

The GBLR replica gates moved next to the GBLR strap and the CS0R feed moved
inwards, so GBL and GBLR carry 21.6 and 22.0 fF and CS0D and CS0R 17.1 and
16.9 fF of extracted wire (review finding G4).

5.11 CS1R wire and coupling
---------------------------
CS1R floats from the end of CS0PRE until SPLIT, so the split halves V_CS only
when CS1R carries the same wire as CS0R and no net that moves during share
couples into it. CS1R's capacitor sat in the left column below CS0D's, with
its feed and strap 1.65 um from CS0D's, and REF sat 2.5 to 4.5% below half of
V_CS. CS1R's capacitor now sits below CS0R's, set in from the right column,
and its feed and strap run 1 um inside CS0R's. CS1R takes the outer pad track
of both share rows. A VSS line on metal4 beside CS0D's feed screens CS1R and
gives CS0D the neighbour that CS1R's feed gave it before, and a metal4 patch
over the VSS plate, joined to CS1R's top plate, trims CS1R's wire to CS0R's.

The table below gives the extracted wire (coupling included) and each net's
coupling to CS1R. The four groups agree to 0.01 fF.

====  ================  ===============  ===================  ==================
Net   Wire before (fF)  Wire after (fF)  To CS1R before (fF)  To CS1R after (fF)
====  ================  ===============  ===================  ==================
CS0D  17.08             18.46            3.31                 0.42
CS0R  16.85             18.79            2.04                 4.35
CS1R  19.09             18.79
GBL   21.55             21.57            0.77                 0.48
GBLR  21.97             21.94            0.70                 0.46
BL3                                      0.03                 0.54
====  ================  ===============  ===================  ==================

CS0R moves from its precharge level to V_CS during share while CS1R floats,
so the larger coupling between them still reaches CS1R, and BL3 now couples
more than the other bit lines. The read bench with the four groups extracted
gives a worst REF error of 1.52% at tt, 1.82% at slow and 2.10% at fast. The
error now follows the column. Column 1, whose fifteen absent cells give the
lightest bit line and so the highest V_CS, sits 1.7 to 2.1% low at fast, and
column 3 sits 1.8% high at slow, lifted through its bit line's coupling to
CS1R during share. The project's 2% row is therefore still missed at fast,
and the 16 columns span about 2.5% at each corner, so a centre shift alone
cannot close it. The dummy column's load would have to track the extreme
columns more closely, and CS1R's feed must leave BL3.

6. Model
========

6.1 Switch and line charge dominates the model's error
------------------------------------------------------
The first model took the switch charge from one share run of column 0 at
equal levels and missed the transistors by 18.5 mV at tt. Switches and lines
lower V_CS by 60 to 85 mV at tt (-7.9 to -11.3 fC on the data side and -7.8 to
-9.4 fC on the reference side), and the charge depends on the column and on
the levels that the share starts from. The model now takes it for each column
from share runs that start 1 ns inside PRE, from the precharge levels. The
model then agrees within 7.96, 3.91 and 7.13 mV at tt, slow and fast.

6.2 Select PMOS leakage at fast
-------------------------------
A share run that waited 1.7 ns at VDD with PRE off before share missed by
17.7 mV at fast. The low-threshold PMOS halves of the unselected selects leak
from GBL and GBLR (28 mV and 44 mV over that wait). The same leakage acts in
the real gap between PRE and SHARE, so the share runs now start inside PRE.

6.3 REF on a 0 read
-------------------
REF is 2 to 7 mV lower on a 0 read than on a 1 read, through the coupling of
the falling data side to the reference. The model carries it as a charge of
its own for each column.

6.4 Simulator traps in the model bench
--------------------------------------
ngspice's ``alterparam`` changes only the first parameter on its line and
ignores the rest without a message, so each source is altered on its own
line. Icarus 13 passes no string parameter on from a parent's parameter and
takes no string as a case expression, so the contents file is a plusarg and
the parameter names are compared in an if chain. A 2.6 ns SAE pulse decides
nothing at slow in the offset search, which now uses a 12 ns pulse and eight
halvings (0.8 mV).

7. Sequencer and flow
=====================

7.1 Reset left every output unknown in Icarus
---------------------------------------------
The flops reset on the rising edge of PD. With PD held high from time zero
there is no edge, so all 12 outputs stayed unknown. The reset is now PD
through an always_comb, which the language runs once at time zero after every
process has started, so the flops see their reset as silicon flops would.
Synthesis sees a wire.

7.2 Clock waveform lost in the stock flow
-----------------------------------------
The global route step defines the clock again from its period alone, which
drops the 45% high time. The constraints are read again after global route.

7.3 Hold of RD and A at the CLK pin
-----------------------------------
RD and A hold 0 ns at the pin, but the clock reached the flops about 1.1 ns
later at slow, through the OR with PD and the tree. A mux2 load select took
1.2 ns from its select at slow, so the set-up left no room for hold buffers,
and hold at slow was -0.65 ns. Input buffers chosen for the better of their
own set-up and hold brought it to +0.34 ns. The address now sits behind a
clock gate (note 7.9), which delays its flops' clock to 1.48 ns at the slow
library, so each input now takes a chain of two cells (note 7.11). After
global route the swap keeps each cell's width, because a wider cell there
overlapped a flop and stopped the fill step.

7.4 Output buffers became delay cells
-------------------------------------
With the outputs unconstrained, the flow put delay cells on them and gave
4.25 ns from clock to RD1 at slow. The outputs are now bounded at 3 ns (RD1,
RD2 and RA) and 5 ns (the others).

7.5 Clock to output of the d_cosim sequencer
--------------------------------------------
The d_cosim wrapper took 1.30 ns from CLK to every output, the routed
netlist on transistors at slow, while the flow's timing gave about twice as
much for the same outputs. Each output of the wrapper, and each stand-in
source of the column bench, now takes the larger of the two figures at slow,
counted from the edge that launches it and rounded up to 10 ps. It is not
lowered when the flow's figure falls by a few picoseconds, and RA went from
2.96 to 2.97 ns when the input chains of note 7.11 moved the placement. Table
1 gives the figures of the present sequencer.

.. list-table:: Table 1. Slow clock-to-output of the sequencer (ns)
   :header-rows: 1

   * - Output
     - Flow, ss_n40C_1v44
     - Transistors, ss, 1.5 V
     - Wrapper
   * - RD1
     - 2.364
     - 1.44
     - 2.37
   * - RD2
     - 2.280
     - 1.34
     - 2.29
   * - RA (worst bit)
     - 2.963
     - 1.77
     - 2.97
   * - RD1N, from the falling edge
     - 2.782
     - 1.54
     - 2.79
   * - RD2N, from the falling edge
     - 2.790
     - 1.54
     - 2.80
   * - HDR_ON
     - 2.302
     - 1.38
     - 2.32
   * - CLAMP
     - 3.341
     - 1.20
     - 3.35

The two sources differ by 1.6 to 2.8 times for three reasons. The Liberty is
characterised at 1.44 V, below the slow corner's 1.5 V, and it is slower than
the kit's models in ngspice even at the same supply. A lone dfrtp_1 into
10 fF takes 1.10 ns in the Liberty against 0.66 ns in ngspice at 1.44 V and
0.56 ns at 1.5 V. The flow adds its 5% late derate. The clock reaches the
state flops through the OR with PD, which the flow counts at 0.68 ns, and the
address flops through the clock gate as well, 1.48 ns, so the Liberty's
pessimism is taken on the clock path as well as on the flop. The transistor
figures come from the routed cells with their junction areas and each net's
routed wire, at slow (``benches/sequencer_timing.sp`` for RD1, RD2 and RA,
and the same deck with the other outputs measured). The project row
``sequencer_clock_to_output`` holds RD1, RD2 and RA of the routed gates to
1.30 ns on transistors, which they miss at slow (note 7.9).

7.6 Flow tool traps
-------------------
OpenROAD's ``insert_buffer -load_pins`` crashed, so hold padding at single
pins was dropped. The flow's make broke when run from another make (the
caller's job server and flags), so the script clears them. Icarus crashed on a
task that takes a dynamic array, so the logic bench uses fixed arrays.

7.7 Duty extremes as two clocks
-------------------------------
The constraints first modelled 45% and 55% duty as two clocks on CLK, made
physically exclusive. CTS stopped with CTS-0114, because the second clock
overlapped the first. The clock keeps the 45% waveform, and paths from the
falling to the rising edge carry 2 ns of set-up uncertainty, which leaves
them the 9 ns low half at 55% duty.

7.8 Output slack spent on delay cells
-------------------------------------
With RD1 and RA bounded at 3.5 ns, the most that still leaves PRE its window,
and RD2 due only before the falling edge, the flow gave RD2 a
clkdlybuf4s50_1 as its output buffer (4.20 ns in its timing) and RA up to
3.22 ns. On transistors the routed RD2 took 2.05 ns at slow, against the
1.30 ns project row. RD1, RD2 and RA are held to 3 ns again. The outputs
now have no buffers at all (note 7.9).

7.9 Sequencer power with its junctions and wire
-----------------------------------------------
The benches of the routed sequencer ran the kit's cell netlists, which
``signoff`` puts in place of the cells that a deck defines, so every cell
transistor had no junction area, and no net carried the flow's wire. The
whole macro read at 233.4 uW at tt (``read_power``, CI run at 6a3d30e). With
the junction areas of ``tahsel/gates.py`` on every cell transistor, the
cells renamed so that signoff keeps them, and each net's wire from
``6_final.spef`` lumped to ground, the same bench gave 253.1 uW at tt on the
former sequencer, against the 250 uW row. That sequencer clocked 19 flops on
every edge, six of them a one-hot state, switched an 18-gate address load
select with four buffers from ``start`` on every clock, and drove its clock
through a tree of three clkbuf_4 and its outputs through buffers and delay
cells.

The state is now held in the output flops (HDR_ON, CLAMP, RD1 and RD2, with
the second wake clock and IDLE sharing a code), the address flops sit behind
a dlclkp clock gate that opens only at the edge that starts a read, and the
outputs are unbuffered. The steps that led there, each through the flow at
its slow and fast libraries:

- With the stock CTS, each clock net got a root and a leaf clkbuf_2, and the
  ungated flops three delay buffers to balance the gate. RA came 3.74 ns
  after CLK in the flow's timing, against its 3 ns bound.
- Without latency balancing and with no output buffers, RA took 3.53 ns, and
  with a clkbuf_8 tree 3.43 ns at more power.
- Loading the address wherever a read may start, without RD in the select,
  met timing, but let RA follow A while idle, which the logic bench rejects.
- CTS pointed at the CLK port alone, whose one sink is the OR, builds no
  tree, and RA took 2.90 ns. On transistors the routed gates then took
  1.72 ns from CLK to RA at slow against the 1.30 ns project row, and a
  2.5 ns bound in the constraints changed no cell, because the resizer
  leaves the flops and the clock path alone.
- With the OR and the flops kept from their smallest sizes (or2_4 and
  dfrtp_2), RA took 1.47 ns on transistors, and with the gate taken as
  dlclkp_4 1.22 ns (2.46 ns in the flow). RD1 and RD2 then came 0.3 ns
  earlier, and the read bench's REF error at slow rose from 1.73% to 2.13%
  against its 2% row (1.74% with only RD1 and RD2 put back at their former
  delays), so these sizes are left out.

The sequencer as built is the fourth step, with the gate cell named in the
RTL (the platform's clock-gate map falls back to a wire where its define is
missing). ``read_power`` gives 197.3 uW at tt with the parasitics, the
standby current at fast fell from 15.1 to 7.25 nA (``powerdown``), and the
read bench's REF error is 1.55%, 1.73% and 2.12% at tt, slow and fast, against
1.52%, 1.82% and 2.10% before. The clock-to-output row stays unmet at slow
with 1.77 ns.

7.10 Model bench read the wrong word through the clock gate
------------------------------------------------------------
With the address behind its clock gate, the model bench of the read path
found 47 of 64 words wrong. The bench raised RD and changed A at the very
time of the rising edge that samples them. In Icarus the state flops saw the
new RD at that edge while the gate's latch had already closed on the old
one, so RD1 rose and the address flops kept the former word. The bench now
changes RD and A 1 ns after an edge, as the pin table allows, and reads
every word.

7.11 Hold of RD and A on transistors
------------------------------------
At slow the whole macro read 123 of 268 bits wrong when RD and A changed
0.3 ns after the sampling edge, which the pin table allows (0 ns hold). On
the routed gates as transistors, the address flops' clock came 0.96 ns after
the CLK pin (0.40 ns through the OR with PD, 0.55 ns through the dlclkp),
while A reached their D inputs through one dlygate4sd3_1 in 0.43 ns, so they
took the next address. The flow met this hold with 0.13 ns to spare, because
the ss_n40C_1v44 Liberty gives that cell 1.61 ns against 1.48 ns for the
clock path. Its Liberty delay at slow is 3.7 times its transistor delay,
where the other delay cells and the clock path sit between 1.5 and 2.1
times. Every transistor bench of the routed gates changed RD and A 1 ns after
the edge, and the read bench's RTL in d_cosim has no input timing, so no
bench showed it.

``benches/sequencer_hold.sp`` now runs the routed gates as transistors with
their junction areas and wire, with RD and A valid from 2 ns before each
READ1 edge to 0 ns after it and then the complement, and counts the reads
whose RA is not the sampled word or whose RD1 or RD2 is missing (row
``sequencer_hold``, 0 allowed). Before the repair it counted 8 of 8 at slow
and none at tt and fast. The crossings run it at every corner, with
ff, 1.95 V, -40 C added.

The steps, each through the flow and this bench at slow:

- Without dlygate4sd3_1 in the input list, the best single cell
  (clkdlybuf4s50_2) left the flow -0.07 ns of hold at slow before global
  route, and the bench failed 6 of 8 reads with A changed 0.2 ns before the
  edge.
- An own OR and a dlclkp_2 for the address clock gave the CLK port two sinks,
  so CTS built a clkbuf_2 tree in front of both ORs and the address clock
  still came 1.48 ns after CLK in the flow.
- Each input now takes two cells, the input buffer and a delay cell behind
  it, and ``flow/input_cells.tcl`` tries every pair of the list for the most
  of the smaller of its hold and set-up slack, hold being least at the fast
  library and set-up at the slow one. A takes clkdlybuf4s50_2 and
  clkdlybuf4s25 (2.24 ns in the slow Liberty, 1.52 ns on transistors at
  slow), and RD clkdlybuf4s25_1 and clkbuf_2.

The flow leaves A 0.18 to 0.19 ns of hold at the fast library and 0.14 to
0.24 ns of set-up at the slow one, RD 0.20 and 0.13 ns. The fast Liberty and
the transistors agree within 0.05 ns on these paths, while the slow Liberty
is 1.5 times slower than the transistors, so hold at the fast corners is the
smaller margin on transistors. Table 2 gives the margins of the bench on the
routed gates at every corner of the sign-off and the crossings, found in
steps of 0.1 ns for hold (RD and A changed that much before the edge) and
with set-ups of 1.0 and 0.6 ns (scratch runs of the bench's deck at the
working tree of this repair, not part of CI).

.. list-table:: Table 2. Margins of RD and A on the routed gates as transistors
   :header-rows: 1

   * - Corners
     - Hold margin (ns)
     - Set-up margin (ns)
   * - fast, ff 1.95 V -40 C, ff 1.95 V 85 C high R and C
     - at least 0.1, under 0.2
     - at least 1.4
   * - tt, ss 1.95 V -40 C, sf 1.95 V 85 C, fs 1.95 V 85 C
     - at least 0.2, under 0.3
     - at least 1.4
   * - ff 1.5 V 85 C, sf 1.5 V -40 C, fs 1.5 V -40 C
     - at least 0.3
     - at least 1.4
   * - slow, ss 1.5 V 85 C, ss 1.5 V -40 C low R and C
     - at least 0.3
     - at least 1.0, under 1.4

In the CI run at 1d58c17 the input chains raise ``read_power`` from 197.3 to
199.4 uW at tt and the standby current at fast from 7.25 to 8.42 nA, and the
read bench's REF error at slow moves from 1.73% to 1.82% with the wrapper's
RA 10 ps later. Every other read row is as before.

8. Energy benches
=================

8.1 KLU stopped the energy deck at fast
---------------------------------------
With each block's supply pin behind its own 0 V source, KLU took steps of tens
of picoseconds from the header turn-on and stopped with "timestep too small"
on the output latches' branch at 53.9 ns at fast. The deck uses the sparse
solver, which took 5.0 minutes at tt against 17.6 with KLU, with every figure
within 0.3%.
