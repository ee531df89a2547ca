# -----------------------------------------------------------------------------
# group_slice.tcl    Layout of one group strip, array and read path
# -----------------------------------------------------------------------------
# GROUP=0..3 and CONTENTS=file pick the group; the script writes
# build/gds/group_slice_gN.gds. Every group has the same outline and the same
# pin heights; only the array's diffusion follows the contents.

set group    [expr {[info exists env(GROUP)] ? $env(GROUP) : 0}]
set contents [expr {[info exists env(CONTENTS)] ? $env(CONTENTS) : "tests/cases/mixed_pattern.hex"}]
if {![regexp {^[0-3]$} $group]} {
    error "GROUP must be 0, 1, 2 or 3, not '$group'"
}
set top_cell group_slice_g$group
set output   build/gds/$top_cell.gds

# Sizes are in um; the strip runs from XL to XR and from 0 down. Metal2 runs
# across the strip (word lines, phase lines and each row's own tracks),
# metal3 straps run down it, and metal1 joins each device to the tracks of
# its row. The capacitors sit on metal3/capm over the array, which uses
# poly, local interconnect, metal1 and metal2 only.

set XL     -6.0
set XR      5.7
set PITCH   0.42   ;# metal2 track pitch in a row
set PHASES {PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
            CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD}

# -----------------------------------------------------------------------------
# Device tables, one entry a device: {row name model w l left gate right}
# A gate of =left or =right is tied to that pad, and =rail to the row's first
# rail. {row space d} leaves a gap.
# A trailing well net puts a PMOS in its own n-well on that net.
# -----------------------------------------------------------------------------

# column_select: data side, and the dummy side (reference.spice's Xselect)
# in the same order, so that GBL and GBLR get tracks of the same length.
# No bit-line pad faces a GBL pad of another column.
set SELECT {
    {sel_n  MD0   nfet_01v8     0.42 0.15 VSS  CSELB0 BL0}
    {sel_n  MN0   nfet_01v8_lvt 0.42 0.15 BL0  CSEL0  GBL}
    {sel_n  MN1   nfet_01v8_lvt 0.42 0.15 GBL  CSEL1  BL1}
    {sel_n  MD1   nfet_01v8     0.42 0.15 BL1  CSELB1 VSS}
    {sel_n  MD2   nfet_01v8     0.42 0.15 VSS  CSELB2 BL2}
    {sel_n  MN2   nfet_01v8_lvt 0.42 0.15 BL2  CSEL2  GBL}
    {sel_n  MN3   nfet_01v8_lvt 0.42 0.15 GBL  CSEL3  BL3}
    {sel_n  MD3   nfet_01v8     0.42 0.15 BL3  CSELB3 VSS}
    {sel_p  MP0   pfet_01v8_lvt 0.42 0.35 BL0  CSELB0 GBL}
    {sel_p  MP1   pfet_01v8_lvt 0.42 0.35 GBL  CSELB1 BL1}
    {sel_p  MP2   pfet_01v8_lvt 0.42 0.35 BL2  CSELB2 GBL}
    {sel_p  MP3   pfet_01v8_lvt 0.42 0.35 GBL  CSELB3 BL3}
    {sel_p  RMP0  pfet_01v8_lvt 0.42 0.35 DBL  SHAREB GBLR}
    {sel_p  RMP1  pfet_01v8_lvt 0.42 0.35 GBLR VDDG   VSS}
    {sel_p  RMP2  pfet_01v8_lvt 0.42 0.35 VSS  VDDG   GBLR}
    {sel_p  RMP3  pfet_01v8_lvt 0.42 0.35 GBLR VDDG   VSS}
    {selr_n RMD0  nfet_01v8     0.42 0.15 VSS  SHAREB DBL}
    {selr_n RMN0  nfet_01v8_lvt 0.42 0.15 DBL  SHARE  GBLR}
    {selr_n RMN1  nfet_01v8_lvt 0.42 0.15 GBLR =right VSS}
    {selr_n RMD1  nfet_01v8     0.42 0.15 VSS  VDDG   VSS}
    {selr_n RMD2  nfet_01v8     0.42 0.15 VSS  VDDG   VSS}
    {selr_n RMN2  nfet_01v8_lvt 0.42 0.15 VSS  =left  GBLR}
    {selr_n RMN3  nfet_01v8_lvt 0.42 0.15 GBLR =right VSS}
    {selr_n RMD3  nfet_01v8     0.42 0.15 VSS  VDDG   VSS}
    {clamp  MC0   nfet_01v8     0.42 0.15 VSS  CLAMPD BL0}
    {clamp  MC1   nfet_01v8     0.42 0.15 BL1  CLAMPD VSS}
    {clamp  MC2   nfet_01v8     0.42 0.15 VSS  CLAMPD BL2}
    {clamp  MC3   nfet_01v8     0.42 0.15 BL3  CLAMPD VSS}
    {clamp  RMC0  nfet_01v8     0.42 0.15 VSS  CLAMPD DBL}
    {clamp  RMC1  nfet_01v8     0.42 0.15 VSS  CLAMPD VSS}
    {clamp  RMC2  nfet_01v8     0.42 0.15 VSS  CLAMPD VSS}
    {clamp  RMC3  nfet_01v8     0.42 0.15 VSS  CLAMPD VSS}
}

# share_network twice, mirrored about the axis, and the reference split
set SHARE {
    {share_n MSN   nfet_01v8_lvt 0.42 0.15 GBL  SHARE  CS0D}
    {share_n MCHG  nfet_01v8     2    0.5  CS0D CS0PRE VDDG}
    {share_n MRST  nfet_01v8     0.84 0.15 VSS  CS0RST CS0D}
    {share_n RMRST nfet_01v8     0.84 0.15 CS0R CS0RST VSS}
    {share_n RMCHG nfet_01v8     2    0.5  VDDG CS0PRE CS0R}
    {share_n RMSN  nfet_01v8_lvt 0.42 0.15 CS0R SHARE  GBLR}
    {share_n MSNS  nfet_01v8_lvt 0.42 0.15 CS0R SPLIT  CS1R}
    {share_n MDIS  nfet_01v8     0.42 0.15 CS1R CS0PRE VSS}
    {share_p MSPS  pfet_01v8_lvt 0.42 0.35 CS0R SPLITB CS1R}
    {share_p MPRE  pfet_01v8     0.5  0.15 {VDDG GBL} PREB VDDG}
    {share_p MSP   pfet_01v8_lvt 0.42 0.35 GBL  SHAREB CS0D}
    {share_p RMSP  pfet_01v8_lvt 0.42 0.35 CS0R SHAREB GBLR}
    {share_p RMPRE pfet_01v8     0.5  0.15 {VDDG GBLR} PREB VDDG}
    {share_p MDSP  pfet_01v8_lvt 0.42 0.35 VSS  =rail  CS1R}
    {cs1_n   MCLMP nfet_01v8     0.42 0.15 GBL  CLAMPD VSS}
    {cs1_n   MDRST nfet_01v8     0.42 0.15 CS1R =right VSS}
    {cs1_n   MDCHG nfet_01v8     2    0.5  CS1R =right VSS}
    {cs1_n   MDSN  nfet_01v8_lvt 0.42 0.15 CS1R =right VSS}
    {cs1_n   RMCLMP nfet_01v8    0.42 0.15 VSS  CLAMPD GBLR}
}

# sense_amp.spice. Every pair, replica and tail device has two or more
# fingers, one table entry listing its pads from the left ({TAIL XP} GBL TAIL
# draws TAIL, XP, TAIL). The input pair is ABBA between two dummies (on VDDG,
# dropped by LVS); the replica gates of the data side (CS0D) sit on the left
# and those of the reference side (GBLR, CS1R) on the right.
set SENSE_AMP {
    {sa_p   DUMA  pfet_01v8     2.5  0.15 VDDG          =left VDDG}
    {sa_p   MINP1 pfet_01v8     2.5  0.15 {TAIL XP}     GBL   TAIL}
    {sa_p   MINN1 pfet_01v8     2.5  0.15 {TAIL XN}     CS0R  TAIL}
    {sa_p   MINN2 pfet_01v8     2.5  0.15 {TAIL XN}     CS0R  TAIL}
    {sa_p   MINP2 pfet_01v8     2.5  0.15 {TAIL XP}     GBL   TAIL}
    {sa_p   DUMB  pfet_01v8     2.5  0.15 VDDG          =left VDDG}
    {sa_rep MENP  pfet_01v8     2    0.15 SAEB          SAE   VDDG}
    {sa_rep MRD1  pfet_01v8     2.5  0.15 {VSS VSS}     CS0D  VSS}
    {sa_rep MRD2  pfet_01v8     2.5  0.15 {VSS VSS}     CS0D  VSS}
    {sa_rep MRR1  pfet_01v8     2.5  0.15 {VSS VSS}     CS1R  VSS}
    {sa_rep MRR2  pfet_01v8     2.5  0.15 {VSS VSS}     CS1R  VSS}
    {sa_rep MRG1  pfet_01v8     2.5  0.15 {VSS VSS}     GBLR  VSS}
    {sa_rep MRG2  pfet_01v8     2.5  0.15 {VSS VSS}     GBLR  VSS}
    {sa_lp  MT    pfet_01v8_lvt 2    0.35 {VDDG TAIL VDDG TAIL} SAEB VDDG}
    {sa_lp  MQP1  pfet_01v8     0.42 0.15 VDDG          OUTB  QM}
    {sa_lp  MLPP  pfet_01v8_lvt 2    0.35 {XP OUTB XP}  OUT   OUTB}
    {sa_lp  MLPN  pfet_01v8_lvt 2    0.35 {OUT XN OUT}  OUTB  XN}
    {sa_lp  MBP1  pfet_01v8     0.42 0.15 QBM           OUT   VDDG}
    {sa_n   MRXP  nfet_01v8     0.42 0.15 VSS  SAEB  XP}
    {sa_n   MRXN  nfet_01v8     0.42 0.15 XN   SAEB  VSS}
    {sa_n   MQN1  nfet_01v8     1    0.15 Q    OUTB  VSS}
    {sa_n   MROP  nfet_01v8     0.42 0.15 OUTB SAEB  VSS}
    {sa_n   MLNP  nfet_01v8     1    0.3  {VSS OUTB} OUT  VSS}
    {sa_n   MLNN  nfet_01v8     1    0.3  {VSS OUT}  OUTB VSS}
    {sa_n   MRON  nfet_01v8     0.42 0.15 VSS  SAEB  OUT}
    {sa_n   MBN1  nfet_01v8     1    0.15 VSS  OUT   QB}
}

# output_latch.spice; its set and clear inputs (MQP1, MBP1, MQN1, MBN1) sit
# in the sense amplifier's last two rows to keep OUT and OUTB short. The DOUT
# driver PMOS sit in their own n-well on VDD.
set OUTPUT_LATCH {
    {latch_p MDP2  pfet_01v8     1    0.15 {DM DOUT} QB     DM   VDD}
    {latch_p MDP1  pfet_01v8_hvt 1    0.15 {VDD DM VDD} CLAMPD DM VDD}
    {latch_p space 1.5}
    {latch_p MQP2  pfet_01v8     0.42 0.15 QM   QB     Q}
    {latch_p MBP2  pfet_01v8     0.42 0.15 QB   Q      QBM}
    {latch_n MENN  nfet_01v8     0.5  0.15 {VSS SAEB VSS SAEB} SAE VSS}
    {latch_n MQCLR nfet_01v8     0.42 0.15 VSS  CLAMPD Q}
    {latch_n MQN2  nfet_01v8     0.42 0.15 VSS  QB     Q}
    {latch_n MBN2  nfet_01v8     0.42 0.15 VSS  Q      QB}
    {latch_n MDN1  nfet_01v8     0.5  0.15 DOUT CLAMPD VSS}
    {latch_n MDN2  nfet_01v8     0.5  0.15 {VSS DOUT} QB  VSS}
}

# Pad tracks of a row in this order where given (otherwise as they come):
# GBL keeps clear of the bit-line tracks, behind a VSS track in sel_p. CS1R
# takes the outer track of the share rows, away from GBL, GBLR and CS0D,
# because their swing during share would reach it while it floats.
array set PAD_ORDER {
    sel_n   {BL0 BL1 BL2 BL3 GBL}
    sel_p   {GBL VSS BL0 BL1 BL2 BL3 DBL GBLR}
    share_n {CS1R GBL CS0D VDDG CS0R GBLR}
    share_p {CS0R GBL CS0D GBLR VSS CS1R}
    sa_lp   {OUTB OUT XP XN QM QBM TAIL}
    sa_n    {OUTB OUT XP Q QB XN}
}

# Gate tracks of a row from the top, where given. OUT and OUTB keep to the
# devices in both orders, so that their straps stay short.
array set GATE_ORDER {
    sa_lp {SAEB OUTB OUT}
    sa_n  {SAEB OUTB OUT}
}

# Rows from the array down: {row kind rails}
set ROWS {
    {sel_n   n VSS}
    {sel_p   p VDDG}
    {clamp   n VSS}
    {selr_n  n VSS}
    {share_n n VSS}
    {cs1_n   n VSS}
    {share_p p VDDG}
    {sa_p    p VDDG}
    {sa_rep  p VDDG}
    {sa_lp   p VDDG}
    {sa_n    n VSS}
    {latch_n n VSS}
    {latch_p p {VDDG VDD}}
}

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# a square of side 2h about (x, y)
proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}]  [expr {$y - 0.16}] [expr {$x + 0.13}]  [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}]  [expr {$y - 0.13}] [expr {$x + 0.16}]  [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}]  [expr {$y - 0.13}] [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}]   [expr {$y - 0.2}]  [expr {$x + 0.2}]   [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}] [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}]   [expr {$y - 0.2}]  [expr {$x + 0.2}]   [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.3}]   [expr {$y - 0.3}]  [expr {$x + 0.3}]   [expr {$y + 0.3}]
    rect via3   [expr {$x - 0.16}]  [expr {$y - 0.16}] [expr {$x + 0.16}]  [expr {$y + 0.16}]
}

# local interconnect to metal1 at (x, y)
proc mcon {x y} {
    square locali $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.085
}

proc tag {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# -----------------------------------------------------------------------------
# Generated devices
# -----------------------------------------------------------------------------

# One generated cell for each kind of device, placed by its origin.
proc kit_cell {device args} {
    global kit_cells
    set key "$device $args"
    if {![info exists kit_cells($key)]} {
        box -100um -100um -100um -100um
        magic::gencell sky130::sky130_fd_pr__$device scratch {*}$args
        select cell scratch
        set kit_cells($key) [instance list celldef]
        delete
    }
    return $kit_cells($key)
}

proc put {cell x y {orientation {}}} {
    getcell $cell {*}$orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# MOS with one gate contact, on top, placed by the bottom of its diffusion.
# The generator centres the cell as if both gate contacts were drawn, so the
# diffusion sits 0.155 um (NMOS) or 0.18 um (PMOS) below the origin.
proc mos {model w l x yb} {
    set lift [expr {[string match pfet* $model] ? 0.18 : 0.155}]
    put [kit_cell $model w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$yb + $w / 2.0 + $lift}]
}

proc gate_top {model w yb} {
    set gap [expr {[string match pfet* $model] ? 0.205 : 0.16}]
    return [expr {$yb + $w + $gap + 0.23}]
}

proc pad_x {l} {
    return [expr {$l / 2.0 + 0.145}]
}

# Gate tied to the source or drain pad on one side
proc tie {x side px diff_top gate_top} {
    set outer [expr {$x + $side * ($px + 0.115)}]
    set inner [expr {$x + $side * ($px - 0.115)}]
    rect metal1 $outer [expr {$diff_top - 0.1}] $inner $gate_top
    rect metal1 $outer [expr {$gate_top - 0.23}] $x $gate_top
}

# -----------------------------------------------------------------------------
# Tracks, rails and landings
# -----------------------------------------------------------------------------

# A net remembers its metal2 tracks and the other points its strap joins:
# metal1 rails (with their extent), metal2 pads and capacitor feeds. A track
# grows to cover what lands on it.
proc track {net y x} {
    global tracks
    lappend tracks($net,$y) $x
}

proc landing {net kind y {x1 {}} {x2 {}}} {
    global landings
    lappend landings($net) [list $kind $y $x1 $x2]
}

# An n row's rail is metal1 with one small substrate tap at its middle: the
# taps keep the latch-up spacing (15 um), and their area stays small. Magic
# merges the source and drain of a PMOS that has both on VSS (the replica
# gates) into one terminal, and ext2spice then gives the other terminal the
# whole p-type area of VSS, taps included (review finding G14: 339.5 um2
# with a tap rail a row).
proc rail {kind net y x1 x2} {
    if {$kind eq "n"} {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect psubdiff [expr {$xm - 0.21}] [expr {$y - 0.205}] [expr {$xm + 0.21}] [expr {$y + 0.205}]
        rect locali [expr {$xm - 0.165}] [expr {$y - 0.085}] [expr {$xm + 0.165}] [expr {$y + 0.085}]
        square psubdiffcont $xm $y 0.085
        rect metal1  [expr {$x1 + 0.34}] [expr {$y - 0.145}] [expr {$x2 - 0.34}] [expr {$y + 0.145}]
        rect mcon    [expr {$xm - 0.085}] [expr {$y - 0.085}] [expr {$xm + 0.085}] [expr {$y + 0.085}]
        landing $net rail $y [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]
        return
    }
    lassign {nsubdiff nsubdiffcont} diff cont
    rect $diff   [expr {$x1 + 0.2}]  [expr {$y - 0.205}] [expr {$x2 - 0.2}]  [expr {$y + 0.205}]
    rect locali  [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect $cont   [expr {$x1 + 0.4}]  [expr {$y - 0.085}] [expr {$x2 - 0.4}]  [expr {$y + 0.085}]
    rect metal1  [expr {$x1 + 0.34}] [expr {$y - 0.145}] [expr {$x2 - 0.34}] [expr {$y + 0.145}]
    rect mcon    [expr {$x1 + 0.4}]  [expr {$y - 0.085}] [expr {$x2 - 0.4}]  [expr {$y + 0.085}]
    landing $net rail $y [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]
}

# Word lines and phase lines cross the whole strip, so that the groups abut.
proc draw_tracks {} {
    global tracks XL XR PHASES
    foreach key [array names tracks] {
        lassign [split $key ,] net y
        set xs [lsort -real $tracks($key)]
        if {[lsearch -exact $PHASES $net] >= 0 || [string match WL* $net]} {
            lassign [list $XL $XR] x1 x2
            tag $net metal2 [expr {$XL + 0.2}] $y
        } else {
            set x1 [expr {[lindex $xs 0] - 0.25}]
            set x2 [expr {[lindex $xs end] + 0.25}]
        }
        rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
        puts "TRACK $net $y $x1 $x2"
    }
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# A row holds the devices of one table row, centred on the axis, their
# diffusions bottom-aligned, with the gate tracks above, the source and drain
# tracks below and the tap rail at the bottom. Returns the next row's top.
proc row {tag kind rails top joined_well} {
    global XL XR DEVICES PITCH PAD_ORDER GATE_ORDER

    set devices {}
    foreach device $DEVICES {
        if {[lindex $device 0] eq $tag} {
            lappend devices [lrange $device 1 end]
        }
    }
    set gate_nets {}
    set pad_nets {}
    set high 0
    set width -0.5
    foreach device $devices {
        lassign $device name model w l left gate right
        if {$name eq "space"} {
            set width [expr {$width + $model}]
            continue
        }
        set fingers [expr {[llength $left]}]
        set width [expr {$width + $l + 1.08 + 2 * ($fingers - 1) * [pad_x $l]}]
        set gap [expr {$kind eq "p" ? 0.205 : 0.16}]
        set high [expr {max($high, $w + $gap + 0.23)}]
        if {![string match =* $gate] && [lsearch -exact $gate_nets $gate] < 0} {
            lappend gate_nets $gate
        }
        foreach net [concat $left $right] {
            if {[lsearch -exact $rails $net] < 0 && [lsearch -exact $pad_nets $net] < 0} {
                lappend pad_nets $net
            }
        }
    }
    if {[info exists PAD_ORDER($tag)]} {
        if {[lsort $PAD_ORDER($tag)] ne [lsort $pad_nets]} {
            error "row $tag: pad order $PAD_ORDER($tag) against $pad_nets"
        }
        set pad_nets $PAD_ORDER($tag)
    }
    if {[info exists GATE_ORDER($tag)]} {
        if {[lsort $GATE_ORDER($tag)] ne [lsort $gate_nets]} {
            error "row $tag: gate order $GATE_ORDER($tag) against $gate_nets"
        }
        set gate_nets $GATE_ORDER($tag)
    }
    if {$width > $XR - $XL - 0.6} {
        error "row $tag is $width um wide"
    }
    puts "WIDTH $tag $width"
    set lowest_gate [expr {$top - 0.3 - $PITCH * max([llength $gate_nets] - 1, 0)}]
    set yb [expr {$lowest_gate - 0.3 - $high}]
    set np [llength $pad_nets]
    set rail_y [expr {$np > 0 ? $yb - 0.35 - $PITCH * ($np - 1) - 0.45 : $yb - 0.45}]

    # wells: consecutive devices on one well net share a well and its rail
    set wells {}
    set edge [expr {-$width / 2.0}]
    foreach device $devices {
        lassign $device name model w l left gate right well
        if {$name eq "space"} {
            set edge [expr {$edge + $model}]
            continue
        }
        if {$well eq {}} {
            set well [lindex $rails 0]
        }
        set px [pad_x $l]
        set fingers [llength $left]
        set half [expr {($l + 0.58) / 2.0}]
        set span [expr {2 * $half + 2 * ($fingers - 1) * $px}]
        set x [expr {$edge + $half}]
        set edge [expr {$edge + $span + 0.5}]
        if {[llength $wells] == 0 || [lindex $wells end 2] ne $well} {
            lappend wells [list [expr {$x - $half}] [expr {$x - $half + $span}] $well]
        } else {
            lset wells end 1 [expr {$x - $half + $span}]
        }
        set top_pad [gate_top $model $w $yb]

        # fingers overlap on their shared pads; one bar joins their gates
        set xs {}
        for {set f 0} {$f < $fingers} {incr f} {
            set xf [expr {$x + 2 * $f * $px}]
            mos $model $w $l $xf $yb
            lappend xs $xf
        }
        if {$fingers > 1} {
            set x_last [lindex $xs end]
            rect poly   $x [expr {$top_pad - 0.28}] $x_last [expr {$top_pad + 0.05}]
            rect locali $x [expr {$top_pad - 0.2}]  $x_last [expr {$top_pad - 0.03}]
            rect metal1 $x [expr {$top_pad - 0.23}] $x_last $top_pad
        }

        # gate
        if {$gate eq "=left" || $gate eq "=right"} {
            tie $x [expr {$gate eq "=left" ? -1 : 1}] $px [expr {$yb + $w}] $top_pad
        } elseif {$gate eq "=rail"} {
            # down the gap before the device, so the rail net needs no track
            set xg [expr {$x - $half - 0.25}]
            rect metal1 $x [expr {$top_pad - 0.23}] [expr {$xg + 0.07}] $top_pad
            rect metal1 [expr {$xg - 0.07}] $rail_y [expr {$xg + 0.07}] $top_pad
        } else {
            set y [expr {$top - 0.3 - $PITCH * [lsearch -exact $gate_nets $gate]}]
            rect metal1 [expr {$x - 0.13}] [expr {$top_pad - 0.1}] [expr {$x + 0.13}] $y
            via1 $x $y
            track $gate $y $x
        }

        # source and drain pads, left to right
        set pads [concat $left $right]
        for {set p 0} {$p <= $fingers} {incr p} {
            set net [lindex $pads $p]
            set pad [expr {$x + (2 * $p - 1) * $px}]
            if {[lsearch -exact $rails $net] >= 0} {
                rect metal1 [expr {$pad - 0.13}] $rail_y [expr {$pad + 0.13}] [expr {$yb + 0.1}]
                continue
            }
            set y [expr {$yb - 0.35 - $PITCH * [lsearch -exact $pad_nets $net]}]
            rect metal1 [expr {$pad - 0.13}] $y [expr {$pad + 0.13}] [expr {$yb + 0.1}]
            via1 $pad $y
            track $net $y $pad
        }
    }

    # tap rail, in its n-well for PMOS; the wells split halfway between groups
    set n [llength $wells]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wells $i] x1 x2 net
        set left  [expr {$i == 0 ? $XL : ([lindex $wells [expr {$i - 1}] 1] + $x1) / 2.0 + 0.7}]
        set right [expr {$i == $n - 1 ? $XR : ($x2 + [lindex $wells [expr {$i + 1}] 0]) / 2.0 - 0.7}]
        rail $kind $net $rail_y $left $right
        if {$kind eq "p"} {
            set well_top [expr {$joined_well ? $top + 0.4 : $yb + $high + 0.25}]
            rect nwell $left [expr {$rail_y - 0.45}] $right $well_top
        }
    }
    return $rail_y
}

# -----------------------------------------------------------------------------
# Array and dummy column
# -----------------------------------------------------------------------------

proc read_contents {path} {
    set file [open $path]
    set words {}
    foreach line [split [read $file] \n] {
        regsub {//.*} $line {} line
        foreach token $line {
            if {![regexp {^[0-9a-fA-F]$} $token]} {
                error "$path: '$token' is not one hex digit"
            }
            lappend words [expr {"0x$token" + 0}]
        }
    }
    close $file
    if {[llength $words] != 64} {
        error "$path: [llength $words] words, expected 64"
    }
    return $words
}

# Columns 0 to 3 and the dummy column D run down the strip; a metal1 bit line
# lies over each. Rows are mirrored in pairs about a shared source contact,
# and a poly word line crosses columns 0 to 3 from its contact at the left
# edge. A present cell (stores 0) has its channel diffusion; an absent cell
# keeps its drain contact on a 0.45 um square pw2nd diode and leaves the gap.
# The dummy column has an off cell (gate on VSS) in each pair's upper row and
# an absent one in the lower. The source contacts join a tap at the right.
set COLUMNS [lmap dx {2.1 3.7 5.3 6.9 8.5} {expr {$XL + $dx}}]
set TAP_X   [expr {$XL + 10.1}]
set PAIR    2.02

proc array_block {top words group} {
    global XL COLUMNS TAP_X PAIR
    set bottom_diff 0
    for {set pair 0} {$pair < 8} {incr pair} {
        set yc [expr {$top - 1.175 - $PAIR * $pair}]
        # upper row (side +1) then lower row (side -1)
        foreach row [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] side {1 -1} wx {0.45 1.15} {
            set g1 [expr {$yc + $side * 0.2}]
            set g2 [expr {$yc + $side * 0.35}]
            set gy [expr {$yc + $side * 0.275}]
            set dy [expr {$yc + $side * 0.65}]
            # word line: poly from its contact across columns 0 to 3
            set xw [expr {$XL + $wx}]
            rect poly [expr {$xw - 0.165}] $g1 [expr {[lindex $COLUMNS 3] + 0.34}] $g2
            rect poly [expr {$xw - 0.165}] [expr {$gy - 0.135}] [expr {$xw + 0.165}] [expr {$gy + 0.135}]
            square polycont $xw $gy 0.085
            rect locali [expr {$xw - 0.165}] [expr {$gy - 0.085}] [expr {$xw + 0.165}] [expr {$gy + 0.085}]
            mcon $xw $gy
            via1 $xw $gy
            track WL$row $gy $xw

            foreach x $COLUMNS column {0 1 2 3 D} {
                if {$column eq "D"} {
                    set present [expr {$side == 1}]
                } else {
                    set present [expr {(([lindex $words [expr {4 * $row + $column}]] >> $group) & 1) == 0}]
                }
                if {$present} {
                    rect ndiffusion [expr {$x - 0.21}] $yc [expr {$x + 0.21}] [expr {$yc + $side * 0.795}]
                    square ndiffc $x $dy 0.085
                } else {
                    rect ndiode [expr {$x - 0.225}] [expr {$yc + $side * 0.425}] [expr {$x + 0.225}] [expr {$yc + $side * 0.875}]
                    square ndiodec $x $dy 0.085
                }
                rect locali [expr {$x - 0.085}] [expr {$dy - 0.165}] [expr {$x + 0.085}] [expr {$dy + 0.165}]
                mcon $x $dy
                set bottom_diff [expr {$yc + $side * 0.875}]
            }
            # the dummy off cell's gate, tied to the source strip
            if {$side == 1} {
                set x [lindex $COLUMNS 4]
                rect poly [expr {$x - 0.34}] $g1 [expr {$x + 0.715}] $g2
                rect poly [expr {$x + 0.385}] [expr {$gy - 0.135}] [expr {$x + 0.715}] [expr {$gy + 0.135}]
                square polycont [expr {$x + 0.55}] $gy 0.085
                rect locali [expr {$x + 0.385}] $yc [expr {$x + 0.715}] [expr {$gy + 0.085}]
            }
        }
        # shared sources, where either cell of the pair is present
        foreach x $COLUMNS column {0 1 2 3 D} {
            set any 0
            foreach row [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
                if {$column eq "D" || (([lindex $words [expr {4 * $row + $column}]] >> $group) & 1) == 0} {
                    set any 1
                }
            }
            if {$any} {
                rect ndiffusion [expr {$x - 0.21}] [expr {$yc - 0.125}] [expr {$x + 0.21}] [expr {$yc + 0.125}]
                square ndiffc $x $yc 0.085
            }
        }
        rect locali [expr {[lindex $COLUMNS 0] - 0.165}] [expr {$yc - 0.085}] [expr {$TAP_X + 0.165}] [expr {$yc + 0.085}]
        if {$pair % 2 == 0} {
            square psubdiff $TAP_X $yc 0.21
            square psubdiffcont $TAP_X $yc 0.085
        }
        mcon $TAP_X $yc
    }

    # bit lines and the tap line in metal1, down to their straps
    set first [expr {$top - 1.175 + 0.65}]
    set land [expr {$bottom_diff - 0.45}]
    foreach x [concat $COLUMNS $TAP_X] net {BL0 BL1 BL2 BL3 DBL VSS} {
        rect metal1 [expr {$x - 0.115}] [expr {$first + 0.145}] [expr {$x + 0.115}] $land
        via1 $x $land
        via2 $x $land
        landing $net pad $land
        fix_strap $net $x
    }
    return [expr {$land - 0.5}]
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# The five MIM capacitors lie over the array, which has no metal3: two
# columns, GBL and GBLR on top, then CS0D and CS0R, then CS1R set in from the
# right column so that CS0R's feed passes beside it. Their bottom plates are
# one metal3 plate on VSS that reaches down to the tap line's landing. Each
# top plate leaves on metal4, outwards to a channel at the strip edge or
# straight down, and runs down over the rows to the top of its strap, which
# starts at its net's highest track: so no capacitor strap runs beside the bit
# lines. Each entry: {net column row feed_x} with feed_x from XL.
set CAP_LEFT  [expr {$XL + 4.1}]
set CAP_RIGHT [expr {$XL + 8.0}]
set CAP_INNER [expr {$XL + 7.1}]
set CAPS {
    {GBL  left  0 0.45}
    {GBLR right 0 11.25}
    {CS0D left  1 1.25}
    {CS0R right 1 8.5}
    {CS1R inner 2 7.5}
}

# CS0D's feed has GBL's on one side, and CS0R's has CS1R's. A VSS line on
# metal4 from the plate gives CS0D a neighbour of its own and screens CS1R
# from it. A metal4 patch over the plate, joined to CS1R's top plate, brings
# CS1R's wire up to CS0R's, so that the split halves V_CS. Shields are
# {x y x y ...} from a via on the plate at the first point, trims are
# rectangles {x1 y1 x2 y2}, with x from XL.
set SHIELDS {
    {2.05 -9.0 1.85 -9.0 1.85 -43.9}
}
set TRIMS {
    {2.75 -9.0 5.0 -12.9}
}

proc capacitors {} {
    global CAPS CAP_LEFT CAP_RIGHT CAP_INNER SHIELDS TRIMS XL TAP_X tracks landings
    set cap [kit_cell cap_mim_m3_1 w 3.5 l 3.5]
    set bottom 0
    foreach entry $CAPS {
        lassign $entry net column level dx
        set y [expr {-0.3 - 1.95 - 4.4 * $level}]
        set bottom [expr {min($bottom, $y - 1.95)}]
        set x [expr {$XL + $dx}]
        # the top plate is the left part of the cell, or the right when flipped
        if {$column ne "right"} {
            set cx [expr {$column eq "left" ? $CAP_LEFT : $CAP_INNER}]
            put $cap $cx $y
            set plate [expr {$cx - 1.0}]
        } else {
            set cx $CAP_RIGHT
            put $cap $cx $y h
            set plate [expr {$cx + 1.0}]
        }
        # down to the net's highest track
        set top_track -1e9
        foreach key [array names tracks $net,*] {
            set top_track [expr {max($top_track, [lindex [split $key ,] 1])}]
        }
        rect metal4 $plate [expr {$y - 0.3}] [expr {$x + ($x < $plate ? -0.15 : 0.15)}] [expr {$y + 0.3}]
        rect metal4 [expr {$x - 0.15}] [expr {$y + 0.3}] [expr {$x + 0.15}] $top_track
        landing $net feed $top_track
        fix_strap $net $x
    }
    rect metal3 [expr {$CAP_LEFT - 2.68}] $bottom [expr {$CAP_RIGHT + 2.68}] -0.3
    foreach shield $SHIELDS {
        set points {}
        foreach {dx y} $shield {
            lappend points [expr {$XL + $dx}] $y
        }
        via3 {*}[lrange $points 0 1]
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            rect metal4 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
        }
    }
    foreach trim $TRIMS {
        lassign $trim dx1 y1 dx2 y2
        rect metal4 [expr {$XL + $dx1}] $y1 [expr {$XL + $dx2}] $y2
    }
    set land [lindex [lsearch -inline -index 0 $landings(VSS) pad] 1]
    rect metal3 [expr {$TAP_X - 0.2}] $land [expr {$TAP_X + 0.2}] $bottom
}

# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------

# Each net with more than one track or landing gets one metal3 strap, at a
# fixed x or at the first free slot of the strap grid. Slots left of the
# capacitors' keep-out are closed over their height. OUT and OUTB choose
# their slots before the shorter straps, because their wire slows the sense
# edge.
set FIRST_STRAPS {OUT OUTB}

proc fix_strap {net x} {
    global fixed
    set fixed($net) $x
}

proc strap_span {net} {
    global tracks landings
    set ys {}
    foreach key [array names tracks $net,*] {
        lappend ys [lindex [split $key ,] 1]
    }
    if {[info exists landings($net)]} {
        foreach point $landings($net) {
            lappend ys [lindex $point 1]
        }
    }
    return [lsort -real $ys]
}

proc slot_allowed {net x y1 y2} {
    global landings used
    if {[info exists landings($net)]} {
        foreach point $landings($net) {
            lassign $point kind y a b
            if {$kind eq "rail" && ($x < $a || $x > $b)} {
                return 0
            }
        }
    }
    foreach other [array names used] {
        lassign $used($other) ox oy1 oy2
        if {abs($ox - $x) < 0.75 && $y1 < $oy2 + 0.8 && $y2 > $oy1 - 0.8} {
            return 0
        }
    }
    return 1
}

proc place_straps {} {
    global tracks landings fixed used XL XR FIRST_STRAPS
    set nets {}
    foreach key [array names tracks] {
        lappend nets [lindex [split $key ,] 0]
    }
    set nets [lsort -unique [concat $nets [array names landings]]]
    set order {}
    foreach net $nets {
        set ys [strap_span $net]
        if {[llength $ys] < 2} {
            continue
        }
        if {[info exists fixed($net)]} {
            set rank 1e6
        } elseif {$net in $FIRST_STRAPS} {
            set rank 1e5
        } else {
            set rank [expr {[lindex $ys end] - [lindex $ys 0]}]
        }
        lappend order [list $net $rank]
    }
    foreach item [lsort -real -decreasing -index 1 $order] {
        set net [lindex $item 0]
        set ys [strap_span $net]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        if {[info exists fixed($net)]} {
            set x $fixed($net)
        } else {
            # the free slot nearest the middle of the net's pads, so that
            # its tracks stay short
            set xs {}
            foreach key [array names tracks $net,*] {
                lappend xs {*}$tracks($key)
            }
            set centre [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 : $XL}]
            set slots {}
            for {set s [expr {$XL + 0.5}]} {$s < $XR - 0.45} {set s [expr {$s + 0.1}]} {
                lappend slots [list $s [expr {abs($s - $centre)}]]
            }
            set x {}
            foreach slot [lsort -real -index 1 $slots] {
                set s [lindex $slot 0]
                if {[slot_allowed $net $s $y1 $y2]} {
                    set x $s
                    break
                }
            }
            if {$x eq {}} {
                foreach o [array names used] { puts "USED $o $used($o)" }
                error "no strap slot for $net over $y1 .. $y2"
            }
        }
        set used($net) [list $x $y1 $y2]

        strap $net $x
    }
}

# A strap joins every track, rail, pad and feed of its net at one x.
proc strap {net x} {
    global tracks landings
    set ys {}
    foreach key [array names tracks $net,*] {
        set y [lindex [split $key ,] 1]
        track $net $y $x
        via2 $x $y
        lappend ys $y
    }
    foreach point [expr {[info exists landings($net)] ? $landings($net) : {}}] {
        lassign $point kind y
        switch $kind {
            rail {
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                via2 $x $y
            }
            feed {
                via3 $x $y
            }
        }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    puts "STRAP $net $x [lindex $ys 0] [lindex $ys end]"
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    tag $net metal3 $x [lindex $ys end]
}

# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

load $top_cell
set words [read_contents $contents]
set DEVICES [concat $SELECT $SHARE $SENSE_AMP $OUTPUT_LATCH]

set y [array_block 0.0 $words $group]
set previous n
foreach spec $ROWS {
    lassign $spec tag kind rails
    set y [row $tag $kind $rails [expr {$y - 0.15}] [expr {$kind eq "p" && $previous eq "p"}]]
    set previous $kind
    puts "ROW $tag ends at $y"
}
set bottom $y

capacitors
place_straps
draw_tracks
foreach point $landings(VDD) {
    lassign $point kind y a b
    tag VDD metal1 [expr {($a + $b) / 2.0}] $y
}
tag VDDG metal3 [lindex $used(VDDG) 0] [lindex $used(VDDG) 2]

# outline, the same for every group
set bottom [expr {floor($bottom * 10) / 10.0}]
# FIXED_BBOX takes half the units that box values gives here (checked on the
# GDS: the boundary layer 235/4 must read XL, bottom, XR and 0 um)
box ${XL}um ${bottom}um ${XR}um 0um
property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]

select top cell
puts "OUTLINE $XL $bottom $XR 0.0"
gds write $output
quit -noprompt
