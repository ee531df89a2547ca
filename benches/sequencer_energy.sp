* Tahsel sequencer energy bench: routed gates, back-to-back reads at 50 MHz
* -----------------------------------------------------------------------------
* sequencer_energy.sp    Supply energy of the sequencer per read
* -----------------------------------------------------------------------------

* The sequencer is the flow's routed netlist in kit-cell transistors (make all
* builds it).
.include ../build/flow/tahsel_sequencer_gates.spice

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2 RD2N
+ RA0 RA1 RA2 RA3 RA4 RA5 VDD 0 tahsel_sequencer

* ------------------------------------------------------------------ pins
* Rising edges at 10 ns + k 20 ns. PD falls 1 ns after the edge at 50 ns, so
* the wake edge is at 70 ns, and RD stays high for reads back to back, each
* sampled at 110 ns + k 40 ns. The address counts up by one a read, changing
* 1 ns after each sampling edge.
Vclk clk_source 0 PULSE(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
Rclk clk_source CLK 200
Vpd pd_source 0 PWL(0 {vdd} 50.9n {vdd} 51.1n 0)
Rpd pd_source PD 200
Vrd rd_source 0 PWL(0 0 50.9n 0 51.1n {vdd})
Rrd rd_source RD 200
Va0 a0_source 0 PULSE(0 {vdd} 110.9n 0.2n 0.2n 39.8n 80n)
Ra0 a0_source A0 200
Va1 a1_source 0 PULSE(0 {vdd} 150.9n 0.2n 0.2n 79.8n 160n)
Ra1 a1_source A1 200
Va2 a2_source 0 PULSE(0 {vdd} 230.9n 0.2n 0.2n 159.8n 320n)
Ra2 a2_source A2 200
Va3 a3_source 0 PULSE(0 {vdd} 390.9n 0.2n 0.2n 319.8n 640n)
Ra3 a3_source A3 200
Va4 a4_source 0 PULSE(0 {vdd} 710.9n 0.2n 0.2n 639.8n 1280n)
Ra4 a4_source A4 200
Va5 a5_source 0 PULSE(0 {vdd} 1350.9n 0.2n 0.2n 1279.8n 2560n)
Ra5 a5_source A5 200

* ------------------------------------------------------------------ loads
* Gate and wire of phase_gen, the header and clamp drivers and the row
* decoder, estimated at 10 fF a line.
Cload_hdr HDR_ON 0 10f
Cload_clamp CLAMP 0 10f
Cload_rd1 RD1 0 10f
Cload_rd1n RD1N 0 10f
Cload_rd2 RD2 0 10f
Cload_rd2n RD2N 0 10f
Cload_ra0 RA0 0 10f
Cload_ra1 RA1 0 10f
Cload_ra2 RA2 0 10f
Cload_ra3 RA3 0 10f
Cload_ra4 RA4 0 10f
Cload_ra5 RA5 0 10f

.tran 0.05n 1390n

.control
set num_threads=1
save v(vdd) v(rd1) v(ra0) v(ra4) i(vsupply)
run

* ------------------------------------------------------------------ reads
* The window holds 32 reads, from the sampling edge at 110 ns to the one at
* 1390 ns, and the address counts from 0 to 31 in it.
let from = 110n
let to = 1390n
let reads = 32
meas tran supply avg v(vdd) from=110n to=1390n
meas tran rd1_mean avg v(rd1) from=110n to=1390n
meas tran ra0_mean avg v(ra0) from=110n to=1390n
meas tran ra4_final find v(ra4) at=1389n
let rd1_clocks = rd1_mean / supply * (to - from) / 20n
if abs(rd1_clocks - reads) > 0.5
  echo "error: RD1 was high for $&rd1_clocks clocks in the window, expected $&reads"
  quit 1
end
if abs(ra0_mean / supply - 0.5) > 0.05
  echo "error: RA0 was high for a share $&ra0_mean of the window, expected half"
  quit 1
end
if ra4_final < supply / 2
  echo "error: RA4 did not rise by the last read"
  quit 1
end

* ------------------------------------------------------------------ energy
let power = -v(vdd) * i(vsupply)
meas tran e_window integ power from=110n to=1390n
let e_read_pj = 1e12 * e_window / reads
print e_read_pj rd1_clocks
.endc
.end
