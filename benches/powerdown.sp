* Tahsel power-down bench: macro held down with the clock running
* -----------------------------------------------------------------------------
* powerdown.sp    Header and standby current while down
* -----------------------------------------------------------------------------

* The sequencer is the flow's routed netlist in kit-cell transistors, so its
* leakage is part of the standby current (make all builds it).
.include ../build/flow/tahsel_macro_gates.spice

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD 0 tahsel_macro

* ------------------------------------------------------------------ pins
* The pins hold still for 20 us before the clock and A0 start. PD holds the
* sequencer's flops in reset from the operating point on, and the always-on
* nodes and VDDG take several microseconds to settle at fast, which long steps
* cover cheaply while nothing switches.
Vclk clk_source 0 PULSE(0 {vdd} 20009.9n 0.2n 0.2n 9.8n 20n)
Rclk clk_source CLK 200
Vpd pd_source 0 {vdd}
Rpd pd_source PD 200
Vrd rd_source 0 {vdd}
Rrd rd_source RD 200
Va0 a0_source 0 PULSE(0 {vdd} 20010.9n 0.2n 0.2n 19.8n 40n)
Ra0 a0_source A0 200
Va1 a1_source 0 0
Ra1 a1_source A1 200
Va2 a2_source 0 0
Ra2 a2_source A2 200
Va3 a3_source 0 0
Ra3 a3_source A3 200
Va4 a4_source 0 0
Ra4 a4_source A4 200
Va5 a5_source 0 0
Ra5 a5_source A5 200
Cload0 DOUT0 0 20f
Cload1 DOUT1 0 20f
Cload2 DOUT2 0 20f
Cload3 DOUT3 0 20f

.tran 1n 20.4u 0 20n

.control
set num_threads=1
save v(xdut.vddg) v(dout0) i(vsupply)
save @m.xdut.xheader.xmh.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh.msky130_fd_pr__pfet_01v8_hvt[ibd]
save @m.xdut.xheader.xmh.msky130_fd_pr__pfet_01v8_hvt[igidl]
run

* ------------------------------------------------------------------ header current
* All that leaves the header's drain into VDDG: the channel current, less the
* drain junction current (negative, from the n-well), plus GIDL. The channel
* current alone reads about 9% low at fast.
let header = @m.xdut.xheader.xmh.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header - @m.xdut.xheader.xmh.msky130_fd_pr__pfet_01v8_hvt[ibd]
let header = header + @m.xdut.xheader.xmh.msky130_fd_pr__pfet_01v8_hvt[igidl]
let standby = -i(vsupply)

* ------------------------------------------------------------------ steady state
* Both currents are averaged over the last 500 ns before the clock starts.
* Across the clock edges the supply current carries spikes of about 2 uA, and
* the gear steps leave about 1 nA of charge error in any average of them at
* fast, so the standby current is taken where nothing switches.
meas tran gated_steady avg header from=19.5u to=20u
meas tran standby_steady avg standby from=19.5u to=20u
meas tran vddg_start find v(xdut.vddg) at=19.5u
meas tran vddg_down find v(xdut.vddg) at=20u
let vddg_slope_mv_us = (vddg_down - vddg_start) / 0.5e-6 * 1e-3

* ------------------------------------------------------------------ clock running
* The header current has no capacitive part, so it is also read while the
* clock runs, and the larger of the two is the figure.
meas tran gated_clocked avg header from=20.3u to=20.4u
meas tran dout_down max v(dout0) from=20u to=20.4u
let i_gated = gated_steady
if gated_clocked > gated_steady
  let i_gated = gated_clocked
end

* ------------------------------------------------------------------ figures
* The supply feeds the header, so a standby current below the header current
* means that one of the two is wrong.
if standby_steady < i_gated
  echo "error: standby current $&standby_steady A is below the header current $&i_gated A"
  quit 1
end
let i_gated_na = 1e9 * i_gated
let i_standby_na = 1e9 * standby_steady
print i_gated_na i_standby_na vddg_down vddg_slope_mv_us dout_down
.endc
.end
