.. ---------------------------------------------------------------------------
.. crossings.rst    Block benches at the corner crossings
.. ---------------------------------------------------------------------------

==========================
Tahsel corner crossings
==========================

1. Crossings
============

The specification signs the macro off at three corners (tt, slow and fast).
The crossings pair the extremes of process, supply, temperature and the
resistor and capacitor corners in the combinations that the three corners do
not reach, and run the shortest bench of each block once at each of them. They
are not part of CI, and a crossing that misses a limit is recorded here rather
than signed off.

The crossing corners are listed in the table below. Corners without an R and C
entry use the nominal resistors and capacitors.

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
   * - ss_hot_low
     - ss
     - 1.5
     - 85
     - high
   * - ff_hot_low
     - ff
     - 1.5
     - 85
     - low
   * - ss_cold_high
     - ss
     - 1.95
     - -40
     - high
   * - sf_cold_low
     - sf
     - 1.5
     - -40
     - nominal
   * - fs_cold_low
     - fs
     - 1.5
     - -40
     - nominal
   * - sf_hot_high
     - sf
     - 1.95
     - 85
     - nominal
   * - fs_hot_high
     - fs
     - 1.95
     - 85
     - nominal
   * - ss_rc_low
     - ss
     - 1.5
     - -40
     - low
   * - ff_rc_high
     - ff
     - 1.95
     - 85
     - high

2. Benches
==========

Three benches cover the blocks. Each runs as a schematic, without mismatch
samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Figures
   * - sa_offset
     - sense amplifier
     - input offset at 0.4 V common mode (mV)
   * - column
     - header, phase generator, decoder, column select, share network,
       reference, sense amplifier and output latch of one column, with the
       other groups as their gate load
     - misreads of 0, 1, 1 and 0, sense edge to valid DOUT (ns), margins at
       SAE (mV), spread of the shared nodes at the end of share (mV)
   * - powerdown
     - whole macro held down, header and clamps
     - header current into VDDG and standby supply current (nA), slope of
       VDDG over the measurement window (mV/us)

The column bench also runs at the slow corner with a clock duty cycle of 45%
and 55% (``--at duty=0.45`` and ``duty=0.55``). The deck's clock takes its high
time from the ``duty`` parameter, and the clock's high time in these runs is
9.0 ns and 11.0 ns. Note that the column bench's sources for the falling-edge
flops (RD1N, RD2N) stay at half a period, so the duty runs move the phases
that the clock itself ends, and the read bench's sequencer is the only bench
that moves the flops with the clock.

The offset search of sa_offset gives the systematic offset of one nominal
amplifier. The offset row of the specification is a sigma over 100 samples,
so this figure is not judged against it.

3. Results
==========

The results were made with ``make crossings`` (``signoff sim -j 1`` for each
run, at most three runs at a time) from commit f5b8dff with the working tree's
changes to the power header, the power-down deck, the shortened column deck and
the drawn cell geometry of the array and dummy column. The tables were written
by ``python3 -m tahsel.crossings build/crossings``, which judges each figure
against the rows of the limits file and the project's configuration that hold
for one nominal run (misreads 0, sense delay at most 10 ns, share spread at
most 10 mV, header current at most 500 nA). Every figure comes from the
schematic.

.. rubric:: sa_offset

============  =========  ======
case          offset_mv  result
============  =========  ======
ff_hot_low    0.1221     pass
ff_rc_high    0.3662     pass
fs_cold_low   -0.02441   pass
fs_hot_high   -0.1221    pass
sf_cold_low   0.02441    pass
sf_hot_high   0.1221     pass
ss_cold_high  -0.02441   pass
ss_hot_low    -0.07324   pass
ss_rc_low     -0.02441   pass
tt            -0.02441   pass
============  =========  ======

.. rubric:: column

============  ========  ==========  =============  ==============  ===============  ======
case          misreads  t_sense_ns  margin_one_mv  margin_zero_mv  share_spread_mv  result
============  ========  ==========  =============  ==============  ===============  ======
ff_hot_low    0         3.241       526.5          541.4           0.2464           pass
ff_rc_high    0         2.373       736.2          750.8           0.2114           pass
fs_cold_low   0         4.003       502.4          510.5           0.004992         pass
fs_hot_high   0         2.623       707.9          715.3           0.02934          pass
sf_cold_low   0         6.59        521.7          545.4           0.002546         pass
sf_hot_high   0         2.632       739            764.1           0.006262         pass
slow_duty45   0         6.527       508.1          521.7           0.008329         pass
slow_duty55   0         6.604       509.6          523.5           0.08826          pass
ss_cold_high  0         2.752       706            723.7           0.0003798        pass
ss_hot_low    0         4.597       528.3          538             0.01838          pass
ss_rc_low     0         6.495       497.9          515.7           0.002877         pass
tt            0         2.764       653.5          669.5           0.004805         pass
============  ========  ==========  =============  ==============  ===============  ======

.. rubric:: powerdown

============  ==========  ============  ================  ======
case          i_gated_na  i_standby_na  vddg_slope_mv_us  result
============  ==========  ============  ================  ======
ff_hot_low    1.186       1.391         -0.02342          pass
ff_rc_high    1.728       2.043         -0.0473           pass
fs_cold_low   0.003293    0.0167        0.00442           pass
fs_hot_high   1.671       1.834         -0.006228         pass
sf_cold_low   0.003242    0.01433       0.00658           pass
sf_hot_high   0.1825      0.3273        0.001806          pass
ss_cold_high  0.02238     0.04451       0.0026            pass
ss_hot_low    0.1167      0.1319        -0.01796          pass
ss_rc_low     0.002423    0.01751       0.00438           pass
tt            0.02012     0.03805       -0.00614          pass
============  ==========  ============  ================  ======

4. Findings
===========

Every block works at every crossing, and no figure misses a limit.

The lowest margins of the column read are at ss with low capacitors and
1.5 V, -40 C (498 mV for a 1 and 516 mV for a 0), against 120 mV. The longest
sense delay is 6.59 ns at sf, 1.5 V, -40 C, where the PMOS input pair of the
sense amplifier is slow, against 10 ns. The fs corner at 1.5 V, -40 C senses
in 4.0 ns. The duty cycle moves the slow corner's sense delay by less than
0.1 ns and its margins by less than 2 mV.

The header current is largest at ff, 1.95 V, 85 C (1.73 nA), far below the
500 nA row. The standby current is above the header current at every
crossing, as it must be, and VDDG moves by less than 0.05 mV/us over the
window at every crossing.
