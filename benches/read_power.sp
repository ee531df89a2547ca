* Tahsel read power bench: wake and 16 back-to-back reads, routed sequencer
* -----------------------------------------------------------------------------
* read_power.sp    Supply power with the sequencer as transistors
* -----------------------------------------------------------------------------
* The read bench runs the sequencer in d_cosim, which draws no supply current.
* This deck runs the first 16 reads of the same stimulus with the flow's routed
* sequencer as kit-cell transistors, with their junction areas and each net's
* routed wire (make all builds it), so its power is that of the whole macro.

.include ../build/flow/tahsel_macro_gates.spice
.include read_stimulus.spice

.param duty=0.5

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD 0 tahsel_macro

Cload0 DOUT0 0 20f
Cload1 DOUT1 0 20f
Cload2 DOUT2 0 20f
Cload3 DOUT3 0 20f

.tran 0.2n 730n

* ------------------------------------------------------------------ figures
* READ1 edges fall at 90 ns + k 40 ns after the wake edge at 50 ns, so the 16
* reads fill 90 ns to 730 ns, where the run ends. A sixteenth sense that has
* not fired by then fails its measure, which voids the run.
.meas tran sae_last WHEN v(xdut.sae)='vdd/2' RISE=16
.meas tran reads_in_window PARAM='(sae_last < 730n) * 16'
.meas tran supply_current AVG i(Vsupply) FROM=90n TO=730n
.meas tran power_uw PARAM='-1e6 * vdd * supply_current'
.end
