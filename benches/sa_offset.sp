sense amplifier input offset and decision time at a set common mode
* -----------------------------------------------------------------------------
* sa_offset.sp    Sense amplifier offset by binary search
* -----------------------------------------------------------------------------

.include ../netlist/sense_amp.spice
.include ../netlist/output_latch.spice

* The locked row is taken at 0.4 V. Records at another corner set vcm to that
* corner's REF from the column bench.
.param vcm=0.4 vdiff=0

* -----------------------------------------------------------------------------
* Supplies and drive
* -----------------------------------------------------------------------------

VDDG VDDG 0 {vdd}
VDD  VDD  0 {vdd}

VINP INP_SRC 0 {vcm + vdiff/2}
VINN INN_SRC 0 {vcm - vdiff/2}
RINP INP_SRC INP 200
RINN INN_SRC INN 200

* SAE as in a read, up from about 2 ns after the sense edge to the next rising
* edge, so each step has the read's 17 ns to decide.
VSAE SAE_SRC 0 PULSE(0 {vdd} 0.5n 200p 200p 17n 40n)
RSAE SAE_SRC SAE 200

* replica gates sit at the common mode, as the reference nodes do
VREP REP_SRC 0 {vcm}
RREP REP_SRC REP 200

VISO ISO_SRC 0 0
RISO ISO_SRC ISO 200

* -----------------------------------------------------------------------------
* Sense amplifier with its latch and DOUT load
* -----------------------------------------------------------------------------

XSA  INP INN SAE OUT OUTB REP REP REP VDDG 0 sense_amp
XLAT OUT OUTB ISO DOUT VDDG VDD 0 output_latch
CDOUT DOUT 0 20f

* Start the latch from a fixed state so that its input load is the same on every step.
.ic v(xlat.q)=0

* -----------------------------------------------------------------------------
* Offset search
* -----------------------------------------------------------------------------
* The first two runs check that the range ends decide opposite ways, then twelve
* halvings of the +-100 mV range close on the input where OUT takes over from
* OUTB. The figure is INP minus INN at that point. Each step is read just
* before SAE falls. A step that leaves OUT and OUTB less than half a supply
* apart voids the figure, because a step that decides nothing would steer the
* search.
*
* The decision time runs from SAE at half supply until OUT and OUTB are half a
* supply apart. decide_ns is the slower of the two range ends, a 100 mV input
* either way.

.control
set num_threads=1
save out outb sae vddg
set low = -0.1
set high = 0.1
let step = 0
let steps = 14
let decide = 0
while step < steps
  if step = 0
    set trial = $high
  else
    if step = 1
      set trial = $low
    else
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
  end
  alterparam vdiff = $trial
  reset
  tran 5p 17.6n 0 20p
  let last = length(time) - 1
  let swing = v(out)[last] - v(outb)[last]
  if abs(swing) < 0.5 * v(vddg)[last]
    echo "error: step $&step at vdiff = $trial decided nothing"
    quit 1
  end
  if step < 2
    let apart = abs(v(out) - v(outb))
    let half = 0.5 * v(vddg)[last]
    let t_decide = 0
    meas tran t_decide trig v(sae) val=$&half rise=1 targ apart val=$&half rise=1
    if t_decide <= 0
      echo "error: no decision time at step $&step"
      quit 1
    end
    if t_decide > decide
      let decide = t_decide
    end
    if step = 0
      if swing < 0
        echo "error: offset above +100 mV, OUTB wins at the top of the range"
        quit 1
      end
    else
      if swing > 0
        echo "error: offset below -100 mV, OUT wins at the bottom of the range"
        quit 1
      end
    end
  else
    if swing > 0
      set high = $trial
    else
      set low = $trial
    end
  end
  let step = step + 1
end
let offset = 1000 * ($low + $high) / 2
let decide_ns = 1e9 * decide
echo "offset_mv = $&offset"
echo "decide_ns = $&decide_ns"
.endc

.end
