* Tahsel read bench with the routed sequencer as kit-cell transistors
* -----------------------------------------------------------------------------
* read_gates.sp    Whole-macro read with the sequencer in transistors
* -----------------------------------------------------------------------------

* The flow's routed sequencer in kit-cell transistors (make all builds it)
* stands in for the d_cosim logic. The run takes about three times as long.
.include ../build/flow/tahsel_macro_gates.spice
.include read_stimulus.spice

* clock duty cycle, 0.45 and 0.55 in the crossings
.param duty=0.5

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD 0 tahsel_macro

* companion chip inputs on the outputs
Cload0 DOUT0 0 20f
Cload1 DOUT1 0 20f
Cload2 DOUT2 0 20f
Cload3 DOUT3 0 20f

.tran 0.2n 2850n

.control
set num_threads=1
save v(clk) v(pd) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) i(vsupply)
save v(xdut.preb) v(xdut.share) v(xdut.split) v(xdut.sae)
save v(xdut.xg0.gbl) v(xdut.xg1.gbl) v(xdut.xg2.gbl) v(xdut.xg3.gbl)
save v(xdut.xg0.cs0r) v(xdut.xg1.cs0r) v(xdut.xg2.cs0r) v(xdut.xg3.cs0r)
run
set filetype=binary
write read.raw
.endc
.end
