# -----------------------------------------------------------------------------
# group_slice_g0.tcl    Layout of group 0, array and read path
# -----------------------------------------------------------------------------

set contents [expr {[info exists env(CONTENTS)] ? $env(CONTENTS) : "tests/cases/mixed_pattern.hex"}]
set output   build/gds/group_slice_g0.gds

# Sizes are in um. Metal2 runs across the cell, metal3 runs down it, and
# metal1 joins each device to the tracks above (gates) and below (sources and
# drains). The sense amplifier's axis is x = 0.

set XL     -19.0
set XR      20.0
set PHASES {PRE PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
            CSELB0 CSELB1 CSELB2 CSELB3 CSELR CSELBR SPLIT SPLITB SAE CLAMPD}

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
# Tracks, rails and straps
# -----------------------------------------------------------------------------

# A net remembers its metal2 tracks and the other points a strap may join:
# metal1 rails and metal3 plates. A track grows to cover what lands on it.
proc track {net y x} {
    global tracks
    lappend tracks($net,$y) $x
}

proc landing {net kind x y} {
    global landings
    lappend landings($net) [list $kind $x $y]
}

proc rail {kind net y x1 x2} {
    if {$kind eq "n"} {
        lassign {psubdiff psubdiffcont} diff cont
    } else {
        lassign {nsubdiff nsubdiffcont} diff cont
    }
    rect $diff   [expr {$x1 + 0.2}]  [expr {$y - 0.205}] [expr {$x2 - 0.2}]  [expr {$y + 0.205}]
    rect locali  [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect $cont   [expr {$x1 + 0.4}]  [expr {$y - 0.085}] [expr {$x2 - 0.4}]  [expr {$y + 0.085}]
    rect metal1  [expr {$x1 + 0.34}] [expr {$y - 0.145}] [expr {$x2 - 0.34}] [expr {$y + 0.145}]
    rect mcon    [expr {$x1 + 0.4}]  [expr {$y - 0.085}] [expr {$x2 - 0.4}]  [expr {$y + 0.085}]
    landing $net rail $x1 $y
}

# A strap joins every track, rail and plate of its net at one x.
proc strap {net x {label 0}} {
    global tracks landings
    set ys {}
    foreach key [array names tracks $net,*] {
        set y [lindex [split $key ,] 1]
        track $net $y $x
        via2 $x $y
        lappend ys $y
    }
    foreach point [expr {[info exists landings($net)] ? $landings($net) : {}}] {
        lassign $point kind px y
        # along the rail, to stay within its height
        if {$kind eq "rail"} {
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            via2 $x $y
        }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    if {$label} {
        tag $net metal3 $x [lindex $ys end]
    }
}

# Word lines and phase lines cross the whole cell, so that the groups abut.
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
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# A row holds devices of one type, their diffusions bottom-aligned, with the
# gate tracks above, the source and drain tracks below and the tap rail at the
# bottom. A device is {name model w l left gate right}, where a gate of =left
# or =right is tied to that pad; {space d} leaves a gap. The core is centred
# on the axis, and the left and right lists run outwards from it.
proc row {kind top gate_nets pad_nets rails core left_wing right_wing {right_start {}} {wells {}}} {
    global XL XR

    set high 0
    set core_width -0.5
    foreach device [concat $core $left_wing $right_wing] {
        lassign $device name model w l
        if {$name ne "space"} {
            set gap [expr {$kind eq "p" ? 0.205 : 0.16}]
            set high [expr {max($high, $w + $gap + 0.23)}]
        }
    }
    foreach device $core {
        set core_width [expr {$core_width + [lindex $device 3] + 0.58 + 0.5}]
    }
    set core_edge [expr {max($core_width / 2.0, 0) + 0.5}]
    set lowest_gate [expr {$top - 0.3 - 0.5 * max([llength $gate_nets] - 1, 0)}]
    set yb [expr {$lowest_gate - 0.4 - $high}]
    set np [llength $pad_nets]
    set rail_y [expr {$np > 0 ? $yb - 0.45 - 0.5 * ($np - 1) - 0.6 : $yb - 0.5}]
    if {$right_start eq {}} {
        set right_start $core_edge
    }

    foreach devices [list $core $left_wing $right_wing] \
            start [list [expr {-max($core_width / 2.0, 0)}] -$core_edge $right_start] \
            direction {1 -1 1} {
        set edge $start
        foreach device $devices {
            lassign $device name model w l left gate right
            if {$name eq "space"} {
                set edge [expr {$edge + $direction * $model}]
                continue
            }
            set half [expr {($l + 0.58) / 2.0}]
            set x [expr {$edge + $direction * $half}]
            set edge [expr {$x + $direction * ($half + 0.5)}]
            mos $model $w $l $x $yb
            set px [pad_x $l]
            set top_pad [gate_top $model $w $yb]

            # gate
            if {$gate eq "=left" || $gate eq "=right"} {
                tie $x [expr {$gate eq "=left" ? -1 : 1}] $px [expr {$yb + $w}] $top_pad
            } else {
                set y [expr {$top - 0.3 - 0.5 * [lsearch -exact $gate_nets $gate]}]
                rect metal1 [expr {$x - 0.13}] [expr {$top_pad - 0.1}] [expr {$x + 0.13}] $y
                via1 $x $y
                track $gate $y $x
            }

            # source and drain
            foreach net [list $left $right] side {-1 1} {
                set pad [expr {$x + $side * $px}]
                if {[lsearch -exact $rails $net] >= 0} {
                    rect metal1 [expr {$pad - 0.13}] $rail_y [expr {$pad + 0.13}] [expr {$yb + 0.1}]
                    continue
                }
                set index [lsearch -exact $pad_nets $net]
                if {$index < 0} {
                    error "$name: net $net has no track in its row"
                }
                set y [expr {$yb - 0.45 - 0.5 * $index}]
                rect metal1 [expr {$pad - 0.13}] $y [expr {$pad + 0.13}] [expr {$yb + 0.1}]
                via1 $pad $y
                track $net $y $pad
            }
        }
    }

    # tap rail, in its n-well for PMOS
    if {$wells eq {}} {
        set wells [list [list $XL $XR [lindex $rails 0]]]
    }
    foreach well $wells {
        lassign $well x1 x2 net
        rail $kind $net $rail_y $x1 $x2
        if {$kind eq "p"} {
            rect nwell $x1 [expr {$rail_y - 0.45}] $x2 [expr {$yb + $high + 0.25}]
        }
    }
    return [expr {$rail_y - ($kind eq "p" ? 0.5 : 0.3)}]
}

# Reference side of a mirrored pair: the pads change sides.
proc mirror {devices} {
    set mirrored {}
    foreach device $devices {
        lassign $device name model w l left gate right
        if {$name eq "space"} {
            lappend mirrored $device
            continue
        }
        set gate [string map {=left =right =right =left} $gate]
        lappend mirrored [list ${name}R $model $w $l $right $gate $left]
    }
    return $mirrored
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

# Each cell has its own source and drain. A present cell gets its channel and
# a word-line contact; an absent one keeps its bit-line junction as a diode.
# The dummy column mirrors column 3 and has off cells on the even rows.
proc array_block {top words} {
    global XL XR
    set columns {-13.6 -11.85 -10.1 -8.35}
    set dummy     7.91
    set diode [kit_cell diode_pw2nd_05v5 w 0.45 l 0.45 elc 0 erc 0 etc 0 ebc 0]

    set y $top
    for {set row 0} {$row < 16} {incr row} {
        set wl [expr {$y - 0.3}]
        set yb [expr {$wl - 0.75}]
        set drain_y [expr {$yb + 0.21}]
        track WL$row $wl $XL

        foreach x [concat $columns $dummy] column {0 1 2 3 D} {
            if {$column eq "D"} {
                set net DBL
                set present [expr {$row % 2 == 0}]
            } else {
                set net BL$column
                set present [expr {([lindex $words [expr {4 * $row + $column}]] & 1) == 0}]
            }
            if {$present} {
                mos nfet_01v8 0.42 0.15 $x $yb
                rect metal1 [expr {$x - 0.35}] $yb [expr {$x - 0.09}] [expr {$yb - 0.5}]
                if {$column eq "D"} {
                    tie $x -1 0.22 [expr {$yb + 0.42}] [expr {$yb + 0.81}]
                } else {
                    via1 $x $wl
                }
            } else {
                put $diode [expr {$x + 0.22}] $drain_y
            }
            rect metal1 [expr {$x + 0.075}] $yb [expr {$x + 0.365}] [expr {$yb + 0.42}]
            via1 [expr {$x + 0.22}] $drain_y
            via2 [expr {$x + 0.22}] $drain_y
            landing $net plate [expr {$x + 0.22}] $drain_y
        }

        set rail_y [expr {$yb - 0.56}]
        rail n VSS $rail_y $XL $XR
        set y [expr {$rail_y - 0.205 - 0.3}]
    }
    return $y
}

# -----------------------------------------------------------------------------
# Column selects
# -----------------------------------------------------------------------------

# Returns the NMOS and PMOS of one side, from the axis outwards. The dummy
# side's three unused selects sit on VSS and are held off.
proc column_select {side} {
    set nmos {}
    set pmos {}
    if {$side eq "data"} {
        foreach column {3 2 1 0} {
            lappend nmos [list MN$column nfet_01v8_lvt 0.42 0.15 BL$column CSEL$column GBL] \
                         [list MD$column nfet_01v8     0.42 0.15 BL$column CSELB$column VSS] \
                         [list MC$column nfet_01v8     0.42 0.15 BL$column CLAMPD       VSS]
            lappend pmos [list MP$column pfet_01v8_lvt 0.42 0.35 BL$column CSELB$column GBL]
        }
        return [list $nmos $pmos]
    }
    lappend nmos {MN0 nfet_01v8_lvt 0.42 0.15 DBL CSELR  GBLR} \
                 {MD0 nfet_01v8     0.42 0.15 DBL CSELBR VSS} \
                 {MC0 nfet_01v8     0.42 0.15 DBL CLAMPD VSS}
    lappend pmos {MP0 pfet_01v8_lvt 0.42 0.35 DBL CSELBR GBLR}
    foreach column {1 2 3} {
        lappend nmos [list MN$column nfet_01v8_lvt 0.42 0.15 VSS =left GBLR] \
                     [list MD$column nfet_01v8     0.42 0.15 VSS VDDG   VSS] \
                     [list MC$column nfet_01v8     0.42 0.15 VSS CLAMPD VSS]
        lappend pmos [list MP$column pfet_01v8_lvt 0.42 0.35 VSS VDDG   GBLR]
    }
    return [list [mirror $nmos] [mirror $pmos]]
}

proc select_rows {top} {
    lassign [column_select data]  data_n  data_p
    lassign [column_select dummy] dummy_n dummy_p
    set y [row n $top {CSEL0 CSEL1 CSEL2 CSEL3 CSELR CSELB0 CSELB1 CSELB2 CSELB3 CSELBR VDDG CLAMPD} \
                      {BL0 BL1 BL2 BL3 DBL GBL GBLR} VSS {} $data_n $dummy_n]
    return [row p $y {CSELB0 CSELB1 CSELB2 CSELB3 CSELBR VDDG} \
                     {BL0 BL1 BL2 BL3 DBL GBL GBLR VSS} VDDG {} $data_p $dummy_p]
}

# -----------------------------------------------------------------------------
# Share networks
# -----------------------------------------------------------------------------

# Returns the PMOS and NMOS of one side, from the axis outwards.
proc share_network {side} {
    lassign [expr {$side eq "data" ? {GBL CS0D} : {GBLR CS0R}}] gbl cs0
    set pmos [list \
        [list MPRE  pfet_01v8     1    0.15 $gbl PREB   VDDG] \
        [list MSP   pfet_01v8_lvt 0.42 0.35 $cs0 SHAREB $gbl]]
    set nmos [list \
        [list MRST  nfet_01v8     0.84 0.15 $cs0 CS0RST VSS] \
        [list MCHG  nfet_01v8     2    0.5  VDDG CS0PRE $cs0] \
        [list MSN   nfet_01v8_lvt 0.42 0.15 $cs0 SHARE  $gbl] \
        [list MCLMP nfet_01v8     0.42 0.15 $gbl CLAMPD VSS]]
    if {$side eq "data"} {
        return [list $pmos $nmos]
    }
    return [list [mirror $pmos] [mirror $nmos]]
}

# -----------------------------------------------------------------------------
# Reference split
# -----------------------------------------------------------------------------

# The split switch, then CS1R's discharge and the tied-off copies of CS0R's
# devices
proc reference_split {} {
    set pmos {
        {MSPS  pfet_01v8_lvt 0.42 0.35 CS0R SPLITB CS1R}
        {MDSP  pfet_01v8_lvt 0.42 0.35 CS1R VDDG   VSS}}
    set nmos {
        {MSNS  nfet_01v8_lvt 0.42 0.15 CS0R SPLIT  CS1R}
        {MDIS  nfet_01v8     0.42 0.15 CS1R PRE    VSS}
        {MDRST nfet_01v8     0.42 0.15 CS1R =right VSS}
        {MDCHG nfet_01v8     2    0.5  CS1R =right VSS}
        {MDSN  nfet_01v8_lvt 0.42 0.15 CS1R =right VSS}}
    return [list $pmos $nmos]
}

# -----------------------------------------------------------------------------
# Sense amplifier
# -----------------------------------------------------------------------------

# Returns the PMOS and NMOS cores and their left and right wings. The input
# pair is ABBA. The replica gates sit in the wings beside the side they load.
# A 1 um gap on each side of the cores carries the CS0 straps clear of the
# output nodes.
proc sense_amp {} {
    # sizes, w l
    lassign {5    0.15} wi lin
    lassign {3    0.35} wt lt
    lassign {2    0.15} wep lep
    lassign {1    0.15} wen len
    lassign {4    0.35} wcp lcp
    lassign {2    0.3}  wcn lcn
    lassign {0.42 0.15} wr lr

    set core_p [list \
        [list MINP1 pfet_01v8     $wi  $lin XP   GBL  TAIL] \
        [list MINN1 pfet_01v8     $wi  $lin TAIL CS0R XN] \
        [list MINN2 pfet_01v8     $wi  $lin XN   CS0R TAIL] \
        [list MINP2 pfet_01v8     $wi  $lin TAIL GBL  XP]]
    set left_p [list \
        {space 1.0} \
        [list MLPP  pfet_01v8_lvt $wcp $lcp OUTB OUT  XP] \
        [list MT    pfet_01v8_lvt $wt  $lt  TAIL SAEB VDDG] \
        [list MRD1  pfet_01v8     $wi  $lin VSS  CS0D VSS] \
        [list MRD2  pfet_01v8     $wi  $lin VSS  CS0D VSS]]
    set right_p [list \
        {space 1.0} \
        [list MLPN  pfet_01v8_lvt $wcp $lcp OUT  OUTB XN] \
        [list MENP  pfet_01v8     $wep $lep SAEB SAE  VDDG] \
        [list space [expr {$lt - $lep}]] \
        [list MRG1  pfet_01v8     $wi  $lin VSS  GBLR VSS] \
        [list MRG2  pfet_01v8     $wi  $lin VSS  GBLR VSS]]
    set far_p [list \
        [list MRR1  pfet_01v8     $wi  $lin VSS  CS1R VSS] \
        [list MRR2  pfet_01v8     $wi  $lin VSS  CS1R VSS]]

    set core_n [list \
        [list MRXP  nfet_01v8     $wr  $lr  XP   SAEB VSS] \
        [list MLNP  nfet_01v8     $wcn $lcn OUTB OUT  VSS] \
        [list MLNN  nfet_01v8     $wcn $lcn VSS  OUTB OUT] \
        [list MRXN  nfet_01v8     $wr  $lr  VSS  SAEB XN]]
    set left_n [list \
        {space 1.0} \
        [list MROP  nfet_01v8     $wr  $lr  OUTB SAEB VSS] \
        [list MENN  nfet_01v8     $wen $len SAEB SAE  VSS]]
    set right_n [list \
        {space 1.0} \
        [list MRON  nfet_01v8     $wr  $lr  VSS  SAEB OUT] \
        [list space [expr {$len + 1.08}]]]
    return [list $core_p $left_p $right_p $far_p $core_n $left_n $right_n]
}

# Data side to the left of the sense amplifier, reference to the right
proc read_path_rows {top} {
    lassign [share_network data]      data_p  data_n
    lassign [share_network reference] ref_p   ref_n
    lassign [reference_split]         split_p split_n
    lassign [sense_amp] core_p left_p right_p far_p core_n left_n right_n

    set y [row p $top {GBL CS0R CS0D GBLR CS1R PREB SHAREB SPLITB VDDG SAE SAEB OUT OUTB} \
                      {TAIL XP XN OUT OUTB SAEB VSS GBL CS0D GBLR CS0R CS1R} VDDG \
                      $core_p [concat $left_p $data_p] [concat $right_p $ref_p $split_p $far_p]]
    return [row n $y {SAEB OUT OUTB SAE CS0RST CS0PRE SHARE SPLIT PRE CLAMPD} \
                     {XP XN OUT OUTB SAEB CS0D GBL CS0R GBLR CS1R VDDG} VSS \
                     $core_n [concat $left_n $data_n] [concat $right_n $ref_n $split_n]]
}

# -----------------------------------------------------------------------------
# Output latch
# -----------------------------------------------------------------------------

# The DOUT driver PMOS sit in their own n-well on VDD, right of the axis.
proc output_latch {top} {
    global XL XR
    set latch_p {
        {MQP1  pfet_01v8     0.84 0.15 VDDG OUTB   QM}
        {MQP2  pfet_01v8     0.84 0.15 QM   QB     Q}
        {MBP2  pfet_01v8     0.84 0.15 QB   Q      QBM}
        {MBP1  pfet_01v8     0.84 0.15 QBM  OUT    VDDG}}
    set driver_p {
        {MDP1  pfet_01v8_hvt 2    0.15 VDD  CLAMPD DM}
        {MDP2  pfet_01v8_hvt 2    0.15 DM   QB     DOUT}}
    set latch_n {
        {MQCLR nfet_01v8     0.42 0.15 VSS  CLAMPD Q}
        {MQN1  nfet_01v8     0.42 0.15 Q    OUTB   VSS}
        {MQN2  nfet_01v8     0.42 0.15 VSS  QB     Q}
        {MBN1  nfet_01v8     0.42 0.15 QB   OUT    VSS}
        {MBN2  nfet_01v8     0.42 0.15 VSS  Q      QB}
        {MDN1  nfet_01v8     0.5  0.15 DOUT CLAMPD VSS}
        {MDN2  nfet_01v8     0.5  0.15 VSS  QB     DOUT}}
    set y [row p $top {OUTB QB Q OUT CLAMPD} {QM Q QBM QB DM DOUT} {VDDG VDD} \
                      $latch_p {} $driver_p 5.0 \
                      [list [list $XL 2.5 VDDG] [list 4.4 $XR VDD]]]
    return [row n $y {CLAMPD OUTB QB OUT Q} {Q QB DOUT} VSS $latch_n {} {}]
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# Ccol and CS0 mirror about the axis, and CS1_r sits beside CS0_r in the same
# orientation. A top plate leaves on metal4, upwards for Ccol and outwards for
# the lower row, and drops to its strap, so that no capacitor strap runs
# beside the sense amplifier's outputs. Every strap keeps 1.2 um from
# the bottom plates (capm.2b), which join a metal3 bar on VSS.
proc capacitors {top} {
    global XL
    set cap [kit_cell cap_mim_m3_1 w 3.5 l 3.5]
    set upper [expr {$top - 3.75}]
    set lower [expr {$upper - 5.1}]
    foreach {net    x     y      flip strap_x  strap_y} [list \
             GBL   -7.0  $upper 1    -6.25    [expr {$upper + 3.35}] \
             GBLR   7.0  $upper 0     6.25    [expr {$upper + 3.35}] \
             CS0D  -7.0  $lower 0    -11.1    $lower \
             CS0R   7.0  $lower 1     11.1    $lower \
             CS1R  15.4  $lower 1     19.5    $lower] {
        if {$flip} {
            put $cap $x $y h
            set plate [expr {$x + 0.8}]
        } else {
            put $cap $x $y
            set plate [expr {$x - 0.8}]
        }
        if {$strap_y == $y} {
            rect metal4 $plate [expr {$y - 0.3}] [expr {$strap_x + ($x < $strap_x ? 0.3 : -0.3)}] [expr {$y + 0.3}]
        } else {
            rect metal4 [expr {$strap_x - 0.3}] [expr {$y + 1.0}] [expr {$strap_x + 0.3}] [expr {$strap_y + 0.3}]
        }
        via3 $strap_x $strap_y
        landing $net plate $strap_x $strap_y
    }
    foreach x {-7.0 7.0} {
        rect metal3 [expr {$x - 2.68}] [expr {$lower + 1.9}] [expr {$x + 2.68}] [expr {$upper - 1.9}]
    }
    set bar [expr {$lower - 1.95}]
    rect metal3 [expr {$XL + 0.3}] [expr {$bar - 1.0}] 18.08 [expr {$bar + 0.05}]
    landing VSS plate [expr {$XL + 0.5}] [expr {$bar - 0.5}]
}

# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

load group_slice_g0
set words [read_contents $contents]

set y [array_block    0.0                 $words]
set y [select_rows    [expr {$y - 0.35}]]
set y [read_path_rows [expr {$y - 0.35}]]
set y [output_latch   [expr {$y - 0.35}]]
capacitors            [expr {$y - 0.5}]

# straps, the supplies and repeated phase lines at the left edge
foreach {net    x      label} {
         VSS    -18.5  1
         VDDG   -17.7  1
         SAE    -16.9  0
         CLAMPD -15.3  0
         CSELB0 -14.5  0
         CSELB1  13.0  0
         CSELB2  13.8  0
         CSELB3  14.6  0
         CSELBR  15.4  0
         BL0    -13.38 1
         BL1    -11.63 1
         BL2    -9.88  1
         BL3    -8.13  1
         DBL     8.13  1
         GBL    -6.25  1
         CS0D   -11.1  1
         GBLR    6.25  1
         CS0R    11.1  1
         CS1R    19.5  1
         XP     -4.5   0
         XN      4.5   0
         OUTB   -1.23  1
         OUT     1.23  1
         SAEB    0.0   0
         Q      -4.5   0
         QB      4.5   0
         DOUT    0.0   1} {
    strap $net $x $label
}
draw_tracks
tag VDD metal1 [expr {$XR - 0.5}] [lindex [lsearch -inline -index 0 $landings(VDD) rail] 2]

select top cell
gds write $output
quit -noprompt
