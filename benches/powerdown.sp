* Tahsel power-down bench: macro held down with the clock running
* -----------------------------------------------------------------------------
* powerdown.sp    Header and standby current while down
* -----------------------------------------------------------------------------
* The header current is the sum of its thirty fingers' drain currents (ngspice
* gives a PMOS drain current as the current leaving the drain, into VDDG), and
* the standby current is the whole supply current. Both are averages over the last
* 100 ns of a transient, since an operating point can leave latches undecided.

.include ../netlist/tahsel_macro.spice

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD 0 tahsel_macro

* ------------------------------------------------------------------ pins
Vclk clk_source 0 PULSE(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
Rclk clk_source CLK 200
Vpd pd_source 0 {vdd}
Rpd pd_source PD 200
Vrd rd_source 0 {vdd}
Rrd rd_source RD 200
Va0 a0_source 0 PULSE(0 {vdd} 10.9n 0.2n 0.2n 19.8n 40n)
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

.tran 0.2n 400n

.control
set num_threads=1
* ngspice drops trtol to 1 for the whole circuit when XSPICE devices are
* present, which triples the run; the bridges' 200 ps edges need no more.
set xtrtol=7
save v(xdut.vddg) v(dout0) i(vsupply)
save @m.xdut.xheader.xmh1.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh2.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh3.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh4.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh5.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh6.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh7.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh8.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh9.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh10.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh11.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh12.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh13.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh14.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh15.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh16.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh17.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh18.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh19.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh20.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh21.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh22.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh23.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh24.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh25.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh26.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh27.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh28.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh29.msky130_fd_pr__pfet_01v8_hvt[id]
save @m.xdut.xheader.xmh30.msky130_fd_pr__pfet_01v8_hvt[id]
run
let header = 0 * time
let header = header + @m.xdut.xheader.xmh1.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh2.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh3.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh4.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh5.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh6.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh7.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh8.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh9.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh10.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh11.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh12.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh13.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh14.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh15.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh16.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh17.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh18.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh19.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh20.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh21.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh22.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh23.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh24.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh25.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh26.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh27.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh28.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh29.msky130_fd_pr__pfet_01v8_hvt[id]
let header = header + @m.xdut.xheader.xmh30.msky130_fd_pr__pfet_01v8_hvt[id]
let standby = -i(vsupply)
meas tran i_gated avg header from=300n to=400n
meas tran i_standby avg standby from=300n to=400n
meas tran vddg_down avg v(xdut.vddg) from=300n to=400n
meas tran dout_down max v(dout0) from=300n to=400n
let i_gated_na = 1e9 * i_gated
let i_standby_na = 1e9 * i_standby
print i_gated_na i_standby_na vddg_down dout_down
echo "note: i_standby_na leaves the sequencer out; it runs as logic in d_cosim and draws no supply current"
.endc
.end
