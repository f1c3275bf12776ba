# ============================================================================
# half_core.tcl  drawn half core with the kit's device generators
# ============================================================================

# ---------------------------------------------------------------------------
# Sizes, from the leaf schematics
# ---------------------------------------------------------------------------

# MOSFETs drawn one to a guard ring, in placement order. Drawn fingers
# alternate source and drain from the left, and W is the schematic's total.
# The comparator is split round the input pair (bias, power-down, K and G on
# the left, the VP mirror, gain node Y and output on the right), which keeps
# its fast nodes short.
#   name    type  W      L     fingers  drain     gate      source    body
set comparator_left {
    MPB     p     4      2     1        c_NB      VBP       VCTL      VCTL
    MNB     n     1      1     1        c_NB      c_NB      GND       GND
    MNPB    n     0.42   0.5   1        c_NB      PD        GND       GND
    MPPI    p     0.42   0.5   1        c_PDB     PD        VCTL      VCTL
    MNPI    n     0.42   0.5   1        c_PDB     PD        GND       GND
    MNK     n     1      1     1        c_K       c_NB      GND       GND
    MPK     p     4      2     1        c_K       c_K       VCTL      VCTL
    MPPK    p     0.42   0.5   1        c_K       c_PDB     VCTL      VCTL
    MNG     n     1      1     1        c_G       c_NB      GND       GND
    MNPG    n     0.42   0.5   1        c_G       PD        GND       GND
    MPG     p     4      2     1        c_G       c_K       VCTL      VCTL
    MP1     p     4      2     1        c_G       VBP       VCTL      VCTL
}

set comparator_right {
    MPD     p     2      0.5   1        c_VP      c_VP      VCTL      VCTL
    MPPV    p     0.42   0.5   1        c_VP      c_PDB     VCTL      VCTL
    MPM1    p     2      0.5   1        c_Y       c_VP      VCTL      VCTL
    MPM2    p     2      0.5   1        c_Y       c_VP      VCTL      VCTL
    MNS1    n     1      1     1        c_Y       c_NB      GND       GND
    MNS2    n     1      1     1        c_Y       c_NB      GND       GND
    MNPD    n     0.42   0.5   1        c_Y       PD        GND       GND
    MPI     p     1      0.5   1        c_Z       c_Y       VCTL      VCTL
    MNI     n     0.42   0.5   1        c_Z       c_Y       GND       GND
    MPO     p     2      0.5   1        CMP       c_Z       VCTL      VCTL
    MNO     n     1      0.5   1        CMP       c_Z       GND       GND
}

set driver_devices {
    MPA     p     2      0.5   1        d_NAND    CMP       VCTL      VCTL
    MPB     p     2      0.5   1        d_NAND    EN        VCTL      VCTL
    MPC     p     2      0.5   1        d_NAND    LOCKB     VCTL      VCTL
    MNA     n     3      0.5   1        d_NAND    CMP       d_STACK1  GND
    MNB     n     3      0.5   1        d_STACK1  EN        d_STACK2  GND
    MNC     n     3      0.5   1        d_STACK2  LOCKB     GND       GND
    MPI1    p     4      0.5   1        d_STAGE1  d_NAND    VCTL      VCTL
    MNI1    n     2      0.5   1        d_STAGE1  d_NAND    GND       GND
    MPI2    p     16     0.5   2        d_STAGE2  d_STAGE1  VCTL      VCTL
    MNI2    n     8      0.5   1        d_STAGE2  d_STAGE1  GND       GND
    MPI3    p     64     0.5   8        GATE      d_STAGE2  VCTL      VCTL
    MNI3    n     32     0.5   4        GATE      d_STAGE2  GND       GND
}

# Input pair (MN1, MN2 and MNX): each W split into equal fingers. MN1 sits in
# two INN wells at the sides, MN2 and MNX share the INP well in the middle.
set pair_w       34
set pair_l       1
set pair_fingers 4

# Offset ladders: unit res_high_po, a fixed part of units, then the 4R, 2R and
# 1R segments bypassed by BY2, BY1 and BY0, and the mode switch across all.
# A body other than GND puts the ladder in its own deep n-well.
#   ladder  model                           unit L  fixed  top   bottom  body  prefix
set ladders {
    on      sky130_fd_pr__res_high_po_0p35  6.07    6      INN   GND     GND   on
    off     sky130_fd_pr__res_high_po_1p41  2.27    8      INP   AC      AC    off
}
#   ladder  switch   W    L    fingers  gate
set ladder_switches {
    on      MB2      2    0.5  1        ON_BY2
    on      MB1      4    0.5  1        ON_BY1
    on      MB0      8    0.5  1        ON_BY0
    on      MSHORT   16   0.5  2        SHORT_ON
    off     MB2      16   0.5  2        OFF_BY2
    off     MB1      32   0.5  4        OFF_BY1
    off     MB0      64   0.5  8        OFF_BY0
    off     MSHORT   12   0.5  2        SHORT_OFF
}

# Bypass capacitor of the comparator's G node (top plate G, bottom GND)
set cg_w 10
set cg_l 10

# Power switch
set power_w       460
set power_l       0.5
set power_fingers 46

# ---------------------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------------------

set out_gds [expr {[info exists env(HALF_CORE_GDS)] ? $env(HALF_CORE_GDS) : "build/layout/half_core.gds"}]

proc q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y {orient v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$orient eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

proc mcon_pad {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Every connection leaves its device as a metal2 stub rising to its net's
# track in the channel above the row. base: m1 (via1 at the foot), m3 (via2).
set pins {}
set yoff 0.0
proc pin {net x y {base m1} {orient v}} {
    global pins yoff
    if {$base eq "m1"} {
        via1 $x $y $orient
    } elseif {$base eq "m3"} {
        via2 $x $y
    }
    lappend pins [list $net [q $x] [q [expr {$y + $yoff}]]]
}

# Device cells are drawn at their own origin by the generators
set parent half_core
proc devcell {name device params} {
    global parent
    load hc_$name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    set ring [property FIXED_BBOX]
    set ring_um {}
    foreach v $ring {lappend ring_um [magic::i2u $v]}
    load $parent
    return $ring_um
}

proc place {name x y} {
    box values 0 0 0 0
    getcell hc_$name child 0 0 parent [q $x]um [q $y]um
}

# ---------------------------------------------------------------------------
# MOSFET strip: one generator device, nets per column and per finger
# ---------------------------------------------------------------------------

# columns: nf+1 nets; gates: nf nets; sides: nf of t or b (contact bar side).
# Returns the right edge of the ring's keep-out.
set gap 2.0
proc mos_strip {name type w l columns gates sides body left {y 0}} {
    global gap
    set nf [llength $gates]
    set device [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    set ring [devcell $name $device [list w $w l $l nf $nf guard 1 topc 1 botc 1 \
        viagl 100 viagt 0 viagb 0 viagr 0 viasrc 100 viadrn 100 viagate 100]]
    lassign $ring rx1 ry1 rx2 ry2
    set margin 0.6
    set x [expr {$left + $margin - $rx1}]
    place $name $x $y

    set dx [expr {$l + 0.29}]
    set g2pc [expr {$type eq "p" ? 0.32 : 0.275}]
    set pad_half [expr {($l - 0.16) / 2.0 + 0.06}]

    # source and drain columns
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + ($i - $nf / 2.0) * $dx}]
        pin [lindex $columns $i] $cx $y
    }

    # gate bars: adjacent fingers on one net and side share a bar
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i < $nf && [lindex $gates $i] eq [lindex $gates $start] \
                && [lindex $sides $i] eq [lindex $sides $start]} {
            continue
        }
        set last [expr {$i - 1}]
        set sign [expr {[lindex $sides $start] eq "t" ? 1 : -1}]
        set gy [expr {$y + $sign * ($w / 2.0 + $g2pc)}]
        set gx1 [expr {$x + ($start + 0.5 - $nf / 2.0) * $dx}]
        set gx2 [expr {$x + ($last + 0.5 - $nf / 2.0) * $dx}]
        rect m1 [expr {$gx1 - $pad_half}] [expr {$gy - 0.115}] [expr {$gx2 + $pad_half}] [expr {$gy + 0.115}]
        set mid [expr {($start + $last) / 2}]
        pin [lindex $gates $start] [expr {$x + ($mid + 0.5 - $nf / 2.0) * $dx}] $gy m1 h
        set start $i
    }

    # body: the ring's left side carries metal1
    pin $body [expr {$x + $rx1}] $y
    return [expr {$x + $rx2 + $margin + $gap}]
}

# Plain device: fingers alternate source and drain, one gate net on top
proc mos {name type w l nf drain gate source body left {y 0}} {
    set columns {}
    set gates {}
    set sides {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $drain : $source}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates $gate
        lappend sides t
    }
    return [mos_strip $name $type [expr {double($w) / $nf}] $l $columns $gates $sides $body $left $y]
}

# ---------------------------------------------------------------------------
# Resistor array: units in a row, one dummy shorted to the body at each end
# ---------------------------------------------------------------------------

# nodes: the chain's nets from the top of the first unit to the bottom of the
# last. Bottom contacts jog right by half a pitch to rise beside the body.
proc res_row {name model l nodes body left} {
    global gap
    set units [expr {[llength $nodes] - 1}]
    set nx [expr {$units + 2}]
    set spacing 1.0
    set ring [devcell $name $model [list l $l nx $nx guard 1 hv_guard 1 \
        res_spacing $spacing viagl 100 viagt 0 viagb 0 viagr 0 vias 1]]
    lassign $ring rx1 ry1 rx2 ry2
    set margin 0.6
    set x [expr {$left + $margin - $rx1}]
    place $name $x 0

    set w [dict get [sky130::${model}_defaults] w]
    set dx [expr {$w + $spacing}]
    set yt [expr {($l - 0.16) / 2.0 + 1.985 - 0.9}]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$x + ($i - ($nx - 1) / 2.0) * $dx}]
        if {$i == 0 || $i == $nx - 1} {
            set top $body
            set bottom $body
        } else {
            set top [lindex $nodes [expr {$i - 1}]]
            set bottom [lindex $nodes $i]
        }
        pin $top $cx $yt
        set jx [expr {$cx + $dx / 2.0}]
        rect m1 $cx [expr {-$yt - 0.16}] $jx [expr {-$yt + 0.16}]
        pin $bottom $jx [expr {-$yt}]
    }
    pin $body [expr {$x + $rx1}] 0
    return [expr {$x + $rx2 + $margin + $gap}]
}

proc ladder_body {which} {
    global ladders
    foreach {key model l fixed top bottom body prefix} $ladders {
        if {$key eq $which} {return $body}
    }
}

# One offset ladder: resistor row, then its switches
proc ladder {which left} {
    global ladders ladder_switches
    foreach {key model l fixed top bottom body prefix} $ladders {
        if {$key eq $which} break
    }
    set nodes [list $top]
    for {set i 1} {$i <= $fixed} {incr i} {
        lappend nodes ${prefix}_F$i
    }
    set nodes [lreplace $nodes end end ${prefix}_T2]
    foreach {segment units next} {2 4 T1 1 2 T0 0 1 BOT} {
        for {set i 1} {$i < $units} {incr i} {
            lappend nodes ${prefix}_S${segment}_$i
        }
        lappend nodes [expr {$next eq "BOT" ? $bottom : "${prefix}_$next"}]
    }
    set x [res_row ${prefix}_R $model $l $nodes $body $left]

    foreach {key switch w sl nf gate} $ladder_switches {
        if {$key ne $which} continue
        switch $switch {
            MB2    {set d ${prefix}_T2; set s ${prefix}_T1}
            MB1    {set d ${prefix}_T1; set s ${prefix}_T0}
            MB0    {set d ${prefix}_T0; set s $bottom}
            MSHORT {set d $top;         set s $bottom}
        }
        set x [mos ${prefix}_$switch n $w $sl $nf $d $gate $s $body $x]
    }
    return $x
}

# ---------------------------------------------------------------------------
# Isolated p-wells: one deep n-well (VCTL) with n-well walls between wells
# ---------------------------------------------------------------------------

proc deep_well {x1 y1 x2 y2 walls} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    sky130::mvdeep_nwell_draw
    foreach wx $walls {
        rect nwell [expr {$wx - 0.8}] [expr {$y1 - 0.55}] [expr {$wx + 0.8}] [expr {$y2 + 0.55}]
    }
    set tx [expr {$x1 - 0.03}]
    mcon_pad $tx 0
    pin VCTL $tx 0
}

# ---------------------------------------------------------------------------
# Placement, left to right along the row
# ---------------------------------------------------------------------------

load half_core
snap internal
set x 0.0
set well_margin 3.0
set well_gap 3.2
set dnw_y 7.0

# turn-off ladder, in its own deep n-well while its body is not GND
if {[ladder_body off] ne "GND"} {
    set dnw_x1 $x
    set x [ladder off [expr {$x + $well_margin}]]
    set dnw_x2 [expr {$x - $gap + $well_margin}]
    deep_well $dnw_x1 -$dnw_y $dnw_x2 $dnw_y {}
    set x [expr {$dnw_x2 + 5.0}]
} else {
    set x [ladder off $x]
}

# turn-on ladder, body on the substrate
set x [ladder on $x]

# comparator bias, power-down, K and G devices
foreach {name type w l nf d g s b} $comparator_left {
    set x [mos c_$name $type $w $l $nf $d $g $s $b $x]
}

# MIM: bottom plate tab to the right, top plate brought out to the left on m4
devcell c_CG sky130_fd_pr__cap_mim_m3_1 [list w $cg_w l $cg_l]
load hc_c_CG
select top cell
lassign [box values] bx1 by1 bx2 by2
set cbox [list [magic::i2u $bx1] [magic::i2u $by1] [magic::i2u $bx2] [magic::i2u $by2]]
load half_core
lassign $cbox cx1 cy1 cx2 cy2
set cap_x [expr {$x + 2.5 - $cx1}]
place c_CG $cap_x 0
rect m4 [expr {$cap_x + $cx1 - 2.2}] -0.5 [expr {$cap_x - $cg_w / 2.0 + 0.5}] 0.5
via3 [expr {$cap_x + $cx1 - 1.8}] 0
pin c_G [expr {$cap_x + $cx1 - 1.8}] 0 m3
rect m3 [expr {$cap_x + $cx2 - 0.2}] -0.5 [expr {$cap_x + $cx2 + 1.6}] 0.5
pin GND [expr {$cap_x + $cx2 + 1.1}] 0 m3
set x [expr {$cap_x + $cx2 + 1.6 + 2.0}]

# input pair: INN | INP | INN wells in one deep n-well
set dnw_x1 $x
set x [expr {$dnw_x1 + $well_margin}]
set unit_w [expr {double($pair_w) / $pair_fingers}]
set half [expr {$pair_fingers / 2}]
set walls {}

# Halves must be even so that every well ends on a source column.
proc pair_side {name left} {
    global unit_w pair_l half
    set columns {INN INN}
    set gates {INN}
    for {set i 0} {$i < $half} {incr i} {
        lappend columns [expr {$i % 2 ? "INN" : "c_G"}]
        lappend gates c_G
    }
    lappend columns INN
    lappend gates INN
    return [mos_strip $name n $unit_w $pair_l $columns $gates [lrepeat [llength $gates] t] INN $left]
}

set x [pair_side pair_inn_left $x]
lappend walls [expr {$x - $gap + $well_gap / 2.0}]
set x [expr {$x - $gap + $well_gap}]

# middle well: dummy, MNX, MN2, MNX, dummy, with MN2's gates contacted below
set columns {INP INP}
set gates {INP}
set sides {t}
for {set i 0} {$i < $half} {incr i} {
    lappend columns INP
    lappend gates c_K
    lappend sides t
}
for {set i 0} {$i < $pair_fingers} {incr i} {
    lappend columns [expr {$i % 2 ? "INP" : "c_VP"}]
    lappend gates c_G
    lappend sides b
}
for {set i 0} {$i < $half} {incr i} {
    lappend columns INP
    lappend gates c_K
    lappend sides t
}
lappend columns INP
lappend gates INP
lappend sides t
set x [mos_strip pair_inp n $unit_w $pair_l $columns $gates $sides INP $x]
lappend walls [expr {$x - $gap + $well_gap / 2.0}]
set x [expr {$x - $gap + $well_gap}]

set x [pair_side pair_inn_right $x]
set dnw_x2 [expr {$x - $gap + $well_margin}]
deep_well $dnw_x1 -$dnw_y $dnw_x2 $dnw_y $walls
set x [expr {$dnw_x2 + 5.0}]

# VP mirror, gain node and output stage
foreach {name type w l nf d g s b} $comparator_right {
    set x [mos c_$name $type $w $l $nf $d $g $s $b $x]
}

# ---------------------------------------------------------------------------
# Gate driver, output stage next to the switch
# ---------------------------------------------------------------------------

foreach {name type w l nf d g s b} $driver_devices {
    set x [mos d_$name $type $w $l $nf $d $g $s $b $x]
}

# ---------------------------------------------------------------------------
# Power switch: p+ ring at PGND over its own substrate (isosub), n-well ring
# at VCTL and p+ ring at GND outside
# ---------------------------------------------------------------------------

# drawn in its own cell, lowered so that its AC bus ends level with the row
set row_top [expr {$cy2 + 0.8}]
foreach p $pins {
    if {[lindex $p 2] + 0.5 > $row_top} {set row_top [expr {[lindex $p 2] + 0.5}]}
}
set parent hc_power_block
load hc_power_block
set pw [expr {double($power_w) / $power_fingers}]
set ring [devcell power sky130_fd_pr__nfet_g5v0d10v5 [list w $pw l $power_l \
    nf $power_fingers guard 1 topc 1 botc 1 viagl 0 viagt 0 viagb 100 viagr 0 \
    viasrc 100 viadrn 100 viagate 100]]
lassign $ring rx1 ry1 rx2 ry2

# gate strip outside the rings, then the rings
set strip_x [expr {$x + 0.5}]
set nw_in 2.0
set nw_width 2.0
set pr_gap 1.2
set outer [expr {$nw_in + $nw_width + $pr_gap + 0.5}]
set px [expr {$strip_x + 1.0 + $outer - $rx1}]
place power $px 0

set dx [expr {$power_l + 0.29}]
set g2pc 0.275
set pad_half [expr {($power_l - 0.16) / 2.0 + 0.06}]
set gt [expr {$pw / 2.0 + $g2pc}]
set ring_x1 [expr {$px + $rx1}]
set ring_x2 [expr {$px + $rx2}]
set ring_y1 [expr {$ry1}]
set ring_y2 [expr {$ry2}]
set bus_gap 1.0
set yoff [expr {$row_top - ($ring_y2 + $nw_in + $nw_width + $pr_gap + 0.17 + $bus_gap + 3.0)}]

# isolated substrate of the switch body
rect isosub [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 1.0}] [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}]

proc tap_ring {x1 y1 x2 y2 diff cont} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$c + 0.1}] [expr {$d + 0.1}]
        rect li $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.47}] $y1 [expr {$x2 - 0.47}] [expr {$y1 + 0.17}] \
                            [expr {$x1 + 0.47}] [expr {$y2 - 0.17}] [expr {$x2 - 0.47}] $y2 \
                            $x1 [expr {$y1 + 0.47}] [expr {$x1 + 0.17}] [expr {$y2 - 0.47}] \
                            [expr {$x2 - 0.17}] [expr {$y1 + 0.47}] $x2 [expr {$y2 - 0.47}]] {
        rect $cont $a $b $c $d
    }
}

# n-well ring, its tap down the middle
set n1x [expr {$ring_x1 - $nw_in - $nw_width}]
set n1y [expr {$ring_y1 - $nw_in - $nw_width}]
set n2x [expr {$ring_x2 + $nw_in + $nw_width}]
set n2y [expr {$ring_y2 + $nw_in + $nw_width}]
foreach {a b c d} [list $n1x $n1y $n2x [expr {$n1y + $nw_width}] $n1x [expr {$n2y - $nw_width}] $n2x $n2y \
                        $n1x $n1y [expr {$n1x + $nw_width}] $n2y [expr {$n2x - $nw_width}] $n1y $n2x $n2y] {
    rect nwell $a $b $c $d
}
set t [expr {$nw_width / 2.0 - 0.085}]
tap_ring [expr {$n1x + $t}] [expr {$n1y + $t}] [expr {$n2x - $t}] [expr {$n2y - $t}] mvnsd mvnsc
set vctl_x [expr {$n2x - $t - 0.085}]
mcon_pad $vctl_x 0
pin VCTL $vctl_x 0

# outer p+ ring at GND
set o1x [expr {$n1x - $pr_gap - 0.17}]
set o1y [expr {$n1y - $pr_gap - 0.17}]
set o2x [expr {$n2x + $pr_gap + 0.17}]
set o2y [expr {$n2y + $pr_gap + 0.17}]
tap_ring $o1x $o1y $o2x $o2y mvpsd mvpsc
set gnd_x [expr {$o2x - 0.085}]
mcon_pad $gnd_x 0
pin GND $gnd_x 0

# gate bars above and below the fingers, joined by the strip on the left
set gx1 [expr {$px + (0.5 - $power_fingers / 2.0) * $dx - $pad_half}]
set gx2 [expr {$px + ($power_fingers - 0.5 - $power_fingers / 2.0) * $dx + $pad_half}]
foreach sign {1 -1} {
    rect m1 [expr {$strip_x - 0.2}] [expr {$sign * $gt - 0.115}] $gx2 [expr {$sign * $gt + 0.115}]
}
rect m1 [expr {$strip_x - 0.2}] [expr {-$gt - 0.115}] [expr {$strip_x + 0.2}] [expr {$gt + 0.115}]
pin GATE $strip_x [expr {$gt + 0.6}]
rect m1 [expr {$strip_x - 0.2}] $gt [expr {$strip_x + 0.2}] [expr {$gt + 0.6}]

# drains up to the AC bus, sources down to the PGND bus, on metal2 straps
set col_y [expr {$pw / 2.0 - 0.1}]
set ac_y1 [expr {$o2y + $bus_gap}]
set ac_y2 [expr {$ac_y1 + 3.0}]
set pg_y2 [expr {$o1y - $bus_gap}]
set pg_y1 [expr {$pg_y2 - 3.0}]
for {set i 0} {$i <= $power_fingers} {incr i} {
    set cx [expr {$px + ($i - $power_fingers / 2.0) * $dx}]
    rect m1 [expr {$cx - 0.16}] [expr {-$col_y}] [expr {$cx + 0.16}] $col_y
    rect via1 [expr {$cx - 0.13}] [expr {-$col_y + 0.03}] [expr {$cx + 0.13}] [expr {$col_y - 0.03}]
    if {$i % 2} {
        rect m2 [expr {$cx - 0.2}] [expr {-$col_y}] [expr {$cx + 0.2}] $ac_y2
        rect via2 [expr {$cx - 0.14}] [expr {$ac_y1 + 0.2}] [expr {$cx + 0.14}] [expr {$ac_y2 - 0.2}]
    } else {
        rect m2 [expr {$cx - 0.2}] $pg_y1 [expr {$cx + 0.2}] $col_y
        rect via2 [expr {$cx - 0.14}] [expr {$pg_y1 + 0.2}] [expr {$cx + 0.14}] [expr {$pg_y2 - 0.2}]
        # body ring to the source strap where they cross
        rect via1 [expr {$cx - 0.13}] [expr {$ring_y1 - 0.13}] [expr {$cx + 0.13}] [expr {$ring_y1 + 0.13}]
        rect m1 [expr {$cx - 0.16}] [expr {$ring_y1 - 0.13}] [expr {$cx + 0.16}] [expr {$ring_y1 + 0.13}]
    }
}
set bus_x1 [expr {$px - $power_fingers / 2.0 * $dx - 0.4}]
set bus_x2 [expr {$px + $power_fingers / 2.0 * $dx + 0.4}]
rect m3 $bus_x1 $ac_y1 $bus_x2 $ac_y2
rect m3 $bus_x1 $pg_y1 $bus_x2 $pg_y2
pin AC [expr {$bus_x1 + 0.3}] [expr {$ac_y2 - 0.3}] m3
set cell_x2 [expr {$o2x + 1.0}]

load half_core
box values 0 0 0 0
getcell hc_power_block child 0 0 parent 0 [q $yoff]um
set power_yoff $yoff
set yoff 0.0
set parent half_core

# ---------------------------------------------------------------------------
# Channel: one metal3 track per net over its pins, tracks shared where the
# spans do not overlap
# ---------------------------------------------------------------------------

set top 0.0
foreach p $pins {
    if {[lindex $p 2] > $top} {set top [lindex $p 2]}
}
set channel_y [expr {max($top, $row_top) + 1.5}]
set pitch 0.7
set span [dict create]
foreach p $pins {
    lassign $p net px py
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
    } else {
        dict set span $net [list $px $px]
    }
}
set order [lsort -real -index 1 [lmap net [dict keys $span] {list $net {*}[dict get $span $net]}]]
set track_end {}
set track [dict create]
foreach item $order {
    lassign $item net a b
    set chosen -1
    for {set i 0} {$i < [llength $track_end]} {incr i} {
        if {[lindex $track_end $i] + 1.0 < $a} {set chosen $i; break}
    }
    if {$chosen < 0} {
        set chosen [llength $track_end]
        lappend track_end $b
    } else {
        lset track_end $chosen $b
    }
    dict set track $net $chosen
    set ty [expr {$channel_y + $chosen * $pitch}]
    rect m3 [expr {$a - 0.2}] [expr {$ty - 0.17}] [expr {max($b + 0.2, $a + 0.6)}] [expr {$ty + 0.17}]
}

# a pin close to the last via of its net joins that via on metal2
set last_via [dict create]
foreach p [lsort -real -index 1 $pins] {
    lassign $p net px py
    set ty [expr {$channel_y + [dict get $track $net] * $pitch}]
    rect m2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $ty
    if {[dict exists $last_via $net] && $px - [dict get $last_via $net] < 0.8} {
        rect m2 [dict get $last_via $net] [expr {$ty - 0.185}] [expr {$px + 0.07}] [expr {$ty + 0.185}]
    } else {
        via2 $px $ty
        dict set last_via $net $px
    }
}

# ---------------------------------------------------------------------------
# Ports, labelled on their tracks
# ---------------------------------------------------------------------------

set ports {AC PGND GATE ON_BY0 ON_BY1 ON_BY2 OFF_BY0 OFF_BY1 OFF_BY2 SHORT_ON
           SHORT_OFF LOCKB EN VBP PD VCTL GND}
set index 1
foreach net $ports {
    if {$net eq "PGND"} {
        set y1 [expr {$pg_y1 + $power_yoff}]
        set y2 [expr {$pg_y2 + $power_yoff}]
        rect m3 $bus_x1 $y1 [expr {$bus_x1 + 1.0}] $y2
        box values [q $bus_x1]um [q $y1]um [q [expr {$bus_x1 + 1.0}]]um [q $y2]um
    } else {
        lassign [dict get $span $net] a b
        set ty [expr {$channel_y + [dict get $track $net] * $pitch}]
        box values [q [expr {$a - 0.2}]]um [q [expr {$ty - 0.17}]]um [q $a]um [q [expr {$ty + 0.17}]]um
    }
    label $net c metal3
    port make $index
    incr index
}

puts "half_core: [llength $pins] pins on [llength $track_end] tracks, [q $cell_x2] um long"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
