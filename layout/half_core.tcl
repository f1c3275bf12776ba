# ============================================================================
# half_core.tcl  drawn half core with the kit's device generators
# ============================================================================

# ---------------------------------------------------------------------------
# Sizes, from the leaf schematics
# ---------------------------------------------------------------------------

# MOSFETs in placement order. Consecutive rows with the same ring share one
# guard ring (p: one n-well with an n+ ring at the body, n: one p+ ring), so
# a ring's rows must agree in type and body. Neighbours in a ring with one
# finger width and L and a net in common are drawn as fingers of one strip
# on a shared column (MPM1 and MPM2 round Y, the NAND's series stack). W is
# the schematic's total. The static bias devices sit at the left end, left of
# the ladders. The neutraliser's K devices and the G devices sit between the
# ladders and the input pair, next to the capacitor CN, so that INN, INP and
# G stay short. The VP mirror, gain node Y and output stage sit right of the
# pair, next to the driver's NAND.
#   name    type  W      L     fingers  drain     gate      source    body   ring
set comparator_bias {
    MPPR    p     0.42   0.5   1        c_RB      c_PDB     VCTL      VCTL   bias_p
    MPPI    p     0.42   0.5   1        c_PDB     PD        VCTL      VCTL   bias_p
    MPB     p     4      2     1        c_NB      VBP       VCTL      VCTL   bias_p
    MPR1    p     4      2     1        c_RA      c_RA      VCTL      VCTL   bias_p
    MPR2    p     4      2     1        c_RB      c_RB      c_RA      VCTL   bias_p
    MNR     n     1      4     1        c_RB      c_NB      GND       GND    bias_n
    MNB     n     1      1     1        c_NB      c_NB      GND       GND    bias_n
    MNPB    n     0.42   0.5   1        c_NB      PD        GND       GND    bias_n
    MNPI    n     0.42   0.5   1        c_PDB     PD        GND       GND    bias_n
}

set comparator_gate {
    MPPK    p     0.42   0.5   1        c_K       c_PDB     VCTL      VCTL   gate_p
    MPKC    p     4      2     1        GND       c_RB      c_K       VCTL   gate_p
    MPK     p     4      2     1        c_K       c_K       VCTL      VCTL   gate_p
    MPG     p     4      2     1        c_G       c_K       VCTL      VCTL   gate_p
    MP1     p     4      2     1        c_G       VBP       VCTL      VCTL   gate_p
    MNK     n     1      1     1        c_K       c_NB      GND       GND    gate_n
    MNG     n     1      1     1        c_G       c_NB      GND       GND    gate_n
    MNPG    n     0.42   0.5   1        c_G       PD        GND       GND    gate_n
}

set comparator_right {
    MPPV    p     0.42   0.5   1        c_VP      c_PDB     VCTL      VCTL   mirror_p
    MPD     p     2      0.5   1        c_VP      c_VP      VCTL      VCTL   mirror_p
    MPM1    p     2      0.5   1        c_Y       c_VP      VCTL      VCTL   mirror_p
    MPM2    p     2      0.5   1        c_Y       c_VP      VCTL      VCTL   mirror_p
    MNS1    n     1      1     1        c_Y       c_NB      GND       GND    gain_n
    MNS2    n     1      1     1        c_Y       c_NB      GND       GND    gain_n
    MNPD    n     0.42   0.5   1        c_Y       PD        GND       GND    gain_n
    MNI     n     0.42   0.5   1        c_Z       c_Y       GND       GND    gain_n
    MPI     p     1      0.5   1        c_Z       c_Y       VCTL      VCTL   output_p
    MPO     p     2      0.5   1        CMP       c_Z       VCTL      VCTL   output_p
    MNO     n     1      0.5   1        CMP       c_Z       GND       GND    output_n
}

# The NAND's NMOS stack shares the output NMOS ring, so that CMP runs from
# MPO and MNO straight into MNA and MPA.
set driver_devices {
    MNA     n     3      0.5   1        d_NAND    CMP       d_STACK1  GND    output_n
    MNB     n     3      0.5   1        d_STACK1  EN        d_STACK2  GND    output_n
    MNC     n     3      0.5   1        d_STACK2  LOCKB     GND       GND    output_n
    MPA     p     2      0.5   1        d_NAND    CMP       VCTL      VCTL   nand_p
    MPB     p     2      0.5   1        d_NAND    EN        VCTL      VCTL   nand_p
    MPC     p     2      0.5   1        d_NAND    LOCKB     VCTL      VCTL   nand_p
    MPI1    p     4      0.5   1        d_STAGE1  d_NAND    VCTL      VCTL   nand_p
    MNI1    n     2      0.5   1        d_STAGE1  d_NAND    GND       GND    stage_n
    MNI2    n     8      0.5   1        d_STAGE2  d_STAGE1  GND       GND    stage_n
    MPI2    p     16     0.5   2        d_STAGE2  d_STAGE1  VCTL      VCTL   stage_p
    MPI3    p     64     0.5   8        GATE      d_STAGE2  VCTL      VCTL   stage_p
    MNI3    n     32     0.5   4        GATE      d_STAGE2  GND       GND    final_n
}

# Nets wired on metal1 just above the devices instead of the channel, the
# fastest first. The fast nets keep an empty track level to either side.
set local_nets {c_Y c_Z c_VP CMP d_NAND c_K c_G d_STAGE1 d_STAGE2 d_STACK1 d_STACK2}
set fast_nets  {c_VP c_Y c_Z CMP d_NAND}

# Input pair (MN1 and MN2): each W split into equal fingers. MN1 sits in two
# INN wells at the sides, MN2 in the INP well in the middle.
set pair_w       34
set pair_l       1
set pair_fingers 4

# Offset ladders: res_high_po units, a fixed part of its own length in one
# row, then the 4R, 2R and 1R segments bypassed by BY2, BY1 and BY0 in a
# second row, and the mode switch across all. A body other than GND puts
# the ladder in its own deep n-well.
#   ladder  model                           unit L  fixed L  fixed  top   bottom  body  prefix
set ladders {
    on      sky130_fd_pr__res_high_po_0p35  9.59    9.59     3      INN   GND     GND   on
    off     sky130_fd_pr__res_high_po_1p41  2.0     1.52     8      INP   AC      GND   off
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
    off     MSHORT   24   0.5  4        SHORT_OFF
}

# Neutralising capacitor CN (top plate K, bottom AC)
set cn_w 7.4
set cn_l 7.4

# Power switch
set power_w       460
set power_l       0.5
set power_fingers 46

# Drain and source buses on metal3 and straps on metal2, sized for about
# 8 mA rms (60 mA peak) per switch at 1.5 mA/um on metal3 and 0.65 mA/um on
# metal2, the estimated limits for the kit's aluminium layers. Each of the 23
# drain and 24 source straps carries under 0.35 mA rms.
set bus_w      6.0
set strap_half 0.3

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
# track, on metal1 just above the devices for a local net and in the channel
# otherwise. base: m1 (via1 at the foot), m3 (via2).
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

# Device cells are drawn at their own origin by the generators. Returns the
# ring's centre line, or for a device with no ring the cell's extent and the
# centre of its diffusion, which a missing bottom contact moves.
set parent half_core
set skyline {}
proc devcell {name device params} {
    global parent
    load hc_$name
    box values 0 0 0 0
    set params [dict merge [sky130::${device}_defaults] $params]
    sky130::${device}_draw $params
    if {![dict exists $params guard] || [dict get $params guard]} {
        set ring [property FIXED_BBOX]
    } else {
        select top cell
        set ring [box values]
        box values -100000 -100000 100000 100000
        select area mvndiff,mvpdiff
        lassign [select bbox] dx1 dy1 dx2 dy2
        select clear
        lappend ring [expr {($dy1 + $dy2) / 2.0}]
    }
    set ring_um {}
    foreach v $ring {lappend ring_um [magic::i2u $v]}
    load $parent
    return $ring_um
}

proc place {name x y {orient 0}} {
    box values 0 0 0 0
    getcell hc_$name $orient child 0 0 parent [q $x]um [q $y]um
}

# The comparator's devices carry microamps, so their source and drain
# columns stay on li with one contact at the pin: full metal1 columns would
# add their side coupling to the fast nodes.
proc li_only {name} {
    return [expr {[string match c_* $name] || [string match pair_* $name]}]
}

proc mos_model {type} {
    return [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
}

# ---------------------------------------------------------------------------
# MOSFET strip: one generator device, nets per column and per finger
# ---------------------------------------------------------------------------

# columns: nf+1 nets; gates: nf nets; sides: nf of t or b (contact bar side).
# Columns on rail_net drop to a metal2 rail at rail_y instead of rising, and
# local nets leave from the top of their columns.
proc mos_pins {type w l x y columns gates sides {li_only 0} {rail_net ""} {rail_y 0}} {
    global local_nets
    set nf [llength $gates]
    set dx [expr {$l + 0.29}]
    set g2pc [expr {$type eq "p" ? 0.32 : 0.275}]
    set pad_half [expr {($l - 0.16) / 2.0 + 0.06}]

    # source and drain columns
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + ($i - $nf / 2.0) * $dx}]
        set net [lindex $columns $i]
        set cy $y
        if {$net in $local_nets && $w >= 1.0} {
            set cy [expr {$y + $w / 2.0 - 0.25}]
        }
        if {$li_only} {mcon_pad $cx $cy}
        if {$net eq $rail_net} {
            via1 $cx $cy
            rect m2 [expr {$cx - 0.07}] $rail_y [expr {$cx + 0.07}] $cy
        } else {
            pin $net $cx $cy
        }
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
}

# Lowest and highest ring edge since the last reset
set extent {0 0}
proc extend {y1 y2} {
    global extent
    lassign $extent a b
    set extent [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
}

# Device in its own guard ring. Returns the right edge of the ring's keep-out.
set gap 2.0
proc mos_strip {name type w l columns gates sides body left {y 0} {rail_net ""}} {
    global gap skyline
    set nf [llength $gates]
    set cover [expr {[li_only $name] ? 0 : 100}]
    set ring [devcell $name [mos_model $type] [list w $w l $l nf $nf guard 1 topc 1 botc 1 \
        viagl 100 viagt 0 viagb 0 viagr 0 viasrc $cover viadrn $cover viagate 100]]
    lassign $ring rx1 ry1 rx2 ry2
    set margin 0.6
    set x [expr {$left + $margin - $rx1}]
    place $name $x $y
    set rail_y [expr {$y + $ry1}]
    mos_pins $type $w $l $x $y $columns $gates $sides [li_only $name] $rail_net $rail_y
    lappend skyline [list [expr {$x + $rx1 - 0.3}] [expr {$x + $rx2 + 0.3}] [expr {$y + $ry2 + 0.5}]]
    extend [expr {$y + $ry1}] [expr {$y + $ry2}]

    # body: the ring's left side carries metal1, and the rail joins it
    pin $body [expr {$x + $rx1}] $y
    if {$rail_net ne ""} {
        rect m2 [expr {$x + $rx1 - 0.07}] $rail_y [expr {$x + $rx1 + 0.07}] $y
        rect m2 [expr {$x + $rx1 - 0.07}] [expr {$rail_y - 0.15}] [expr {$x + $rx2}] [expr {$rail_y + 0.15}]
    }
    return [expr {$x + $rx2 + $margin + $gap}]
}

# Tap ring: li outline x1 y1 x2 y2, diffusion 0.1 um beyond it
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

# One ring of devices: rows of a size table (name type w l nf drain gate
# source body) drawn with no rings of their own, side by side, inside one
# tap ring (and for p one n-well). Gates are contacted on top only. Returns
# the right edge of the keep-out.
set device_space  0.35
set ring_gap      0.5
set ring_space    0.38
set well_surround 0.34
proc mos_ring {rows left} {
    global ring_gap device_space ring_space well_surround skyline

    # strips: columns and finger gates, neighbours joined on a shared column
    set type [lindex $rows 1]
    set body [lindex $rows 8]
    set strips {}
    foreach {name dtype w l nf drain gate source dbody} $rows {
        if {$dtype ne $type || $dbody ne $body} {
            error "ring of $name mixes types or bodies"
        }
        set fw [expr {double($w) / $nf}]
        if {$strips ne {}} {
            lassign [lindex $strips end] sname sw sl columns gates
            set end [lindex $columns end]
            if {$nf == 1 && $sw == $fw && $sl == $l} {
                if {$end eq $drain || $end eq $source} {
                    lappend columns [expr {$end eq $drain ? $source : $drain}]
                    lappend gates $gate
                    lset strips end [list $sname $sw $sl $columns $gates]
                    continue
                }
                set first [lindex $columns 0]
                if {[llength $gates] == 1 && ($first eq $drain || $first eq $source)} {
                    set columns [lreverse $columns]
                    lappend columns [expr {$first eq $drain ? $source : $drain}]
                    lappend gates $gate
                    lset strips end [list $sname $sw $sl $columns $gates]
                    continue
                }
            }
        }
        set columns {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend columns [expr {$i % 2 ? $drain : $source}]
        }
        lappend strips [list $name $fw $l $columns [lrepeat $nf $gate]]
    }

    # device cells and their extents
    set cells {}
    set y1 0.0
    set y2 0.0
    foreach strip $strips {
        lassign $strip name fw l columns gates
        set nf [llength $gates]
        set cover [expr {[li_only $name] ? 0 : 100}]
        lassign [devcell $name [mos_model $type] [list w $fw l $l nf $nf guard 0 \
            topc 1 botc 0 viasrc $cover viadrn $cover viagate 100]] bx1 by1 bx2 by2 centre
        set box [list $bx1 [expr {$by1 - $centre}] $bx2 [expr {$by2 - $centre}] $centre]
        lappend cells [list $name $fw $l $columns $gates $box]
        set y1 [expr {min($y1, [lindex $box 1])}]
        set y2 [expr {max($y2, [lindex $box 3])}]
    }

    # ring outline on li, the well round it
    set outer [expr {$ring_space + 0.27 + ($type eq "p" ? 0.1 + $well_surround : 0.1)}]
    set cursor [q [expr {$left + $outer}]]
    set lx1 [expr {$cursor - $ring_space - 0.27}]
    set ly1 [expr {$y1 - $ring_space - 0.27}]
    set ly2 [expr {$y2 + $ring_space + 0.27}]

    # Comparator sources join a metal2 rail over the ring's lower side, which
    # keeps their supply stubs away from the fast nodes. The driver's
    # sources carry its output current and rise to the channel each.
    set rail [li_only [lindex $rows 0]]
    set rail_y [expr {$ly1 + 0.085}]
    set rail_net [expr {$rail ? $body : ""}]

    # devices
    foreach cell $cells {
        lassign $cell name fw l columns gates box
        lassign $box bx1 by1 bx2 by2 centre
        set x [q [expr {$cursor - $bx1}]]
        place $name $x [expr {-$centre}]
        lappend skyline [list [expr {$x + $bx1}] [expr {$x + $bx2}] $by2]
        mos_pins $type $fw $l $x 0 $columns $gates [lrepeat [llength $gates] t] [li_only $name] \
            $rail_net $rail_y
        set cursor [expr {$x + $bx2 + $device_space}]
    }
    set lx2 [expr {$cursor - $device_space + $ring_space + 0.27}]

    if {$type eq "p"} {
        tap_ring $lx1 $ly1 $lx2 $ly2 mvnsd mvnsc
        set grow [expr {0.1 + $well_surround}]
        rect nwell [expr {$lx1 - $grow}] [expr {$ly1 - $grow}] [expr {$lx2 + $grow}] [expr {$ly2 + $grow}]
    } else {
        tap_ring $lx1 $ly1 $lx2 $ly2 mvpsd mvpsc
    }
    set tx [expr {$lx1 + 0.085}]
    mcon_pad $tx 0
    pin $body $tx 0
    if {$rail} {
        rect m2 [expr {$tx - 0.07}] $rail_y [expr {$tx + 0.07}] 0
        rect m2 [expr {$tx - 0.07}] [expr {$rail_y - 0.15}] [expr {$lx2 - 0.085}] [expr {$rail_y + 0.15}]
    }
    return [expr {$lx2 + $outer - $ring_space - 0.27 + $ring_gap}]
}

# Rows of a size table, one ring for each run of rows with one ring name
proc mos_rings {table left} {
    set x $left
    set rows {}
    set current ""
    foreach {name type w l nf d g s b ring} $table {
        if {$ring ne $current && $rows ne {}} {
            set x [mos_ring $rows $x]
            set rows {}
        }
        set current $ring
        lappend rows $name $type $w $l $nf $d $g $s $b
    }
    if {$rows ne {}} {
        set x [mos_ring $rows $x]
    }
    return $x
}

# A size table with its device names prefixed
proc prefixed {prefix table} {
    set rows {}
    foreach {name type w l nf d g s b ring} $table {
        lappend rows ${prefix}_$name $type $w $l $nf $d $g $s $b $ring
    }
    return $rows
}

# Plain device in its own ring: fingers alternate source and drain, one gate
# net on top
proc mos {name type w l nf drain gate source body left {y 0}} {
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $drain : $source}]
    }
    return [mos_strip $name $type [expr {double($w) / $nf}] $l $columns [lrepeat $nf $gate] \
        [lrepeat $nf t] $body $left $y]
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
    extend $ry1 $ry2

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
    foreach {key model l fixed_l fixed top bottom body prefix} $ladders {
        if {$key eq $which} {return $body}
    }
}

# One offset ladder, drawn from its bottom end so that its top, the
# comparator input, is its right end next to the pair: segment switches,
# the 1R, 2R and 4R segments, the fixed part, then the mode switch.
proc ladder {which left} {
    global ladders ladder_switches
    foreach {key model l fixed_l fixed top bottom body prefix} $ladders {
        if {$key eq $which} break
    }
    set x $left
    foreach name {MB0 MB1 MB2} {
        set x [ladder_switch $which $name $prefix $top $bottom $body $x]
    }

    set nodes [list ${prefix}_T2]
    foreach {segment units next} {2 4 T1 1 2 T0 0 1 BOT} {
        for {set i 1} {$i < $units} {incr i} {
            lappend nodes ${prefix}_S${segment}_$i
        }
        lappend nodes [expr {$next eq "BOT" ? $bottom : "${prefix}_$next"}]
    }
    set x [res_row ${prefix}_R $model $l [lreverse $nodes] $body $x]

    set nodes [list $top]
    for {set i 1} {$i < $fixed} {incr i} {
        lappend nodes ${prefix}_F$i
    }
    lappend nodes ${prefix}_T2
    set x [res_row ${prefix}_RF $model $fixed_l [lreverse $nodes] $body $x]

    return [ladder_switch $which MSHORT $prefix $top $bottom $body $x]
}

proc ladder_switch {which name prefix top bottom body left} {
    global ladder_switches
    foreach {key switch w sl nf gate} $ladder_switches {
        if {$key eq $which && $switch eq $name} break
    }
    switch $switch {
        MB2    {set d ${prefix}_T2; set s ${prefix}_T1}
        MB1    {set d ${prefix}_T1; set s ${prefix}_T0}
        MB0    {set d ${prefix}_T0; set s $bottom}
        MSHORT {set d $top;         set s $bottom}
    }
    return [mos ${prefix}_$switch n $w $sl $nf $d $gate $s $body $left]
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
# Collector ring: an n-well ring at VCTL round devices on the substrate
# ---------------------------------------------------------------------------

set nw_in    2.0
set nw_width 2.0
proc collector_ring {x1 y1 x2 y2} {
    global nw_in nw_width
    set n1x [expr {$x1 - $nw_in - $nw_width}]
    set n1y [expr {$y1 - $nw_in - $nw_width}]
    set n2x [expr {$x2 + $nw_in + $nw_width}]
    set n2y [expr {$y2 + $nw_in + $nw_width}]
    foreach {a b c d} [list $n1x $n1y $n2x [expr {$n1y + $nw_width}] $n1x [expr {$n2y - $nw_width}] $n2x $n2y \
                            $n1x $n1y [expr {$n1x + $nw_width}] $n2y [expr {$n2x - $nw_width}] $n1y $n2x $n2y] {
        rect nwell $a $b $c $d
    }
    set t [expr {$nw_width / 2.0 - 0.085}]
    tap_ring [expr {$n1x + $t}] [expr {$n1y + $t}] [expr {$n2x - $t}] [expr {$n2y - $t}] mvnsd mvnsc
    set tx [expr {$n1x + $t + 0.085}]
    mcon_pad $tx 0
    pin VCTL $tx 0
}

# ---------------------------------------------------------------------------
# Placement, left to right along the row
# ---------------------------------------------------------------------------

load half_core
snap internal
set x 0.0
set x_start $x
set well_margin    1.8
set well_gap       2.4
set dnw_y          7.0
set mirror_overlap 0.3

# static comparator bias
set x [expr {[mos_rings [prefixed c $comparator_bias] $x] + 2.0}]
set x_start $x

# turn-off ladder, in its own deep n-well while its body is not GND
if {[ladder_body off] ne "GND"} {
    set dnw_x1 $x
    set x [ladder off [expr {$x + $well_margin}]]
    set dnw_x2 [expr {$x - $gap + $well_margin}]
    deep_well $dnw_x1 -$dnw_y $dnw_x2 $dnw_y {}
    set x [expr {$dnw_x2 + 5.0}]
} else {
    # Its drains and sources at AC inject electrons into the substrate
    # whenever AC falls a diode drop below ground, so a collector ring
    # keeps them from the comparator's drains.
    set outside [expr {$nw_in + $nw_width}]
    set extent {0 0}
    set x [ladder off [expr {$x + $outside}]]
    set devices_x2 [expr {$x - $gap - 0.6}]
    collector_ring [expr {$x_start + $outside + 0.6}] [lindex $extent 0] $devices_x2 [lindex $extent 1]
    set x [expr {$devices_x2 + $outside + 1.5}]
}

# turn-on ladder, body on the substrate
set x [ladder on $x]

# MIM turned by 180 degrees: the generator brings the bottom plate up to m4
# at its right side, which now faces the ladders, so the top plate leaves on
# m4 to the right towards the K devices and the bottom plate on m3 to the left
devcell c_CN sky130_fd_pr__cap_mim_m3_1 [list w $cn_w l $cn_l]
load hc_c_CN
select top cell
lassign [box values] bx1 by1 bx2 by2
set cbox [list [magic::i2u $bx1] [magic::i2u $by1] [magic::i2u $bx2] [magic::i2u $by2]]
load half_core
lassign $cbox cx1 cy1 cx2 cy2
set cap_x [expr {$x + 2.5 - $cx1}]
place c_CN $cap_x 0 180
rect m3 [expr {$cap_x + $cx1 - 1.6}] -0.5 [expr {$cap_x + $cx1 + 0.2}] 0.5
pin AC [expr {$cap_x + $cx1 - 1.1}] 0 m3
rect m4 [expr {$cap_x + $cn_w / 2.0 - 0.5}] -0.5 [expr {$cap_x + $cx2 + 2.2}] 0.5
via3 [expr {$cap_x + $cx2 + 1.8}] 0
pin c_K [expr {$cap_x + $cx2 + 1.8}] 0 m3
set x [expr {$cap_x + $cx2 + 2.2 + 2.0}]

# K and G devices
set x [mos_rings [prefixed c $comparator_gate] $x]

# input pair: INN | INP | INN wells in one deep n-well, whose n-well ring
# reaches 0.55 um beyond it
set dnw_x1 [expr {$x - $ring_gap + $gap}]
set x [expr {$dnw_x1 + $well_margin}]
set unit_w [expr {double($pair_w) / $pair_fingers}]
set half [expr {$pair_fingers / 2}]
set walls {}

# Halves must be even so that every well ends on a source column. The
# source columns drop to a rail over the ring's lower side, so that VP and G
# rise between no input stubs.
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
    return [mos_strip $name n $unit_w $pair_l $columns $gates [lrepeat [llength $gates] t] INN $left 0 INN]
}

set x [pair_side pair_inn_left $x]
lappend walls [expr {$x - $gap + $well_gap / 2.0}]
set x [expr {$x - $gap + $well_gap}]

# middle well: dummy, MN2, dummy
set columns {INP INP}
set gates {INP}
set sides {t}
for {set i 0} {$i < $pair_fingers} {incr i} {
    lappend columns [expr {$i % 2 ? "INP" : "c_VP"}]
    lappend gates c_G
    lappend sides t
}
lappend columns INP
lappend gates INP
lappend sides t
set x [mos_strip pair_inp n $unit_w $pair_l $columns $gates $sides INP $x 0 INP]
lappend walls [expr {$x - $gap + $well_gap / 2.0}]
set x [expr {$x - $gap + $well_gap}]

set x [pair_side pair_inn_right $x]
set dnw_x2 [expr {$x - $gap + $well_margin}]
deep_well $dnw_x1 -$dnw_y $dnw_x2 $dnw_y $walls

# The VP mirror's n-well (VCTL) joins the deep n-well's ring (VCTL), which
# avoids the 4.5 um from deep n-well to a separate n-well and shortens VP.
set x [expr {$dnw_x2 + $mirror_overlap}]

# VP mirror, gain node, output stage and gate driver, the driver's output
# stage next to the switch
set x [mos_rings [concat [prefixed c $comparator_right] [prefixed d $driver_devices]] $x]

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
set yoff [expr {$row_top - ($ring_y2 + $nw_in + $nw_width + $pr_gap + 0.17 + $bus_gap + $bus_w)}]

# isolated substrate of the switch body
rect isosub [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 1.0}] [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}]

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
set ac_y2 [expr {$ac_y1 + $bus_w}]
set pg_y2 [expr {$o1y - $bus_gap}]
set pg_y1 [expr {$pg_y2 - $bus_w}]
for {set i 0} {$i <= $power_fingers} {incr i} {
    set cx [expr {$px + ($i - $power_fingers / 2.0) * $dx}]
    rect m1 [expr {$cx - 0.16}] [expr {-$col_y}] [expr {$cx + 0.16}] $col_y
    rect via1 [expr {$cx - 0.13}] [expr {-$col_y + 0.03}] [expr {$cx + 0.13}] [expr {$col_y - 0.03}]
    if {$i % 2} {
        rect m2 [expr {$cx - $strap_half}] [expr {-$col_y}] [expr {$cx + $strap_half}] $ac_y2
        rect via2 [expr {$cx - 0.14}] [expr {$ac_y1 + 0.2}] [expr {$cx + 0.14}] [expr {$ac_y2 - 0.2}]
    } else {
        rect m2 [expr {$cx - $strap_half}] $pg_y1 [expr {$cx + $strap_half}] $col_y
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
set ac_bus [list $bus_x1 $ac_y1 $bus_x2 $ac_y2]
set pg_bus [list $bus_x1 $pg_y1 $bus_x2 $pg_y2]
set cell_x2 [expr {$o2x + 1.0}]

load half_core
box values 0 0 0 0
getcell hc_power_block child 0 0 parent 0 [q $yoff]um
set power_yoff $yoff
set yoff 0.0
set parent half_core

# ---------------------------------------------------------------------------
# Tracks: the fast comparator and driver nets on metal1 just above the
# devices, every other net on metal3 in the channel above them. Each net has
# one track over its pins, tracks shared where the spans do not overlap.
# ---------------------------------------------------------------------------

# Tracks from y0 up by pitch. Returns each net's track index and span, and
# the number of tracks.
proc tracks {pins y0 pitch layer half} {
    global channel_apart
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
        set barred {}
        foreach pair $channel_apart {
            if {$net ni $pair} continue
            set other [lindex [lsearch -inline -all -not -exact $pair $net] 0]
            if {![dict exists $track $other]} continue
            lassign [dict get $span $other] oa ob
            if {$ob + 1.0 < $a || $b + 1.0 < $oa} continue
            set j [dict get $track $other]
            lappend barred [expr {$j - 1}] $j [expr {$j + 1}]
        }
        set chosen -1
        for {set i 0} {$i < [llength $track_end]} {incr i} {
            if {$i ni $barred && [lindex $track_end $i] + 1.0 < $a} {set chosen $i; break}
        }
        if {$chosen < 0} {
            while {[llength $track_end] in $barred} {lappend track_end -1e9}
            set chosen [llength $track_end]
            lappend track_end $b
        } else {
            lset track_end $chosen $b
        }
        dict set track $net $chosen
        set ty [expr {$y0 + $chosen * $pitch}]
        rect $layer [expr {$a - 0.2}] [expr {$ty - $half}] [expr {max($b + 0.2, $a + 0.6)}] [expr {$ty + $half}]
    }
    return [list $track $span [llength $track_end]]
}

# Metal1 tracks follow the devices under them: each sits on the lowest level
# of the grid that clears the devices along its span and the tracks already
# placed, the fastest nets first. A net whose pins stand more than 6 um
# apart is split there, and each part runs at its own level up to the first
# pin of the next, whose stub takes both.
proc band_tracks {pins pitch} {
    global skyline local_nets fast_nets
    set xs [dict create]
    foreach p $pins {
        dict lappend xs [lindex $p 0] [lindex $p 1]
    }
    set placed {}
    set segments [dict create]
    foreach net $local_nets {
        if {![dict exists $xs $net]} continue
        set sorted [lsort -real -unique [dict get $xs $net]]
        set parts {}
        set start [lindex $sorted 0]
        set last $start
        foreach px [lrange $sorted 1 end] {
            if {$px - $last > 6.0} {
                lappend parts [list $start $px]
                set start $px
            }
            set last $px
        }
        lappend parts [list $start $last]

        set fast [expr {$net in $fast_nets}]
        foreach part $parts {
            lassign $part a b
            set x1 [expr {$a - 0.2}]
            set x2 [expr {max($b + 0.2, $a + 0.6)}]
            set floor 1.0
            foreach device $skyline {
                lassign $device dx1 dx2 dtop
                if {$dx2 > $x1 - 0.3 && $dx1 < $x2 + 0.3} {
                    set floor [expr {max($floor, $dtop + 0.3)}]
                }
            }
            set level [expr {int(ceil($floor / $pitch - 1e-6))}]
            while 1 {
                set free 1
                foreach track $placed {
                    lassign $track tnet tl t1 t2 tfast
                    if {$tnet eq $net} continue
                    if {$tl == $level && $t2 + 0.5 > $x1 && $t1 < $x2 + 0.5} {
                        set free 0
                        break
                    }
                    if {($fast || $tfast) && abs($tl - $level) == 1 && $t2 > $x1 && $t1 < $x2} {
                        set free 0
                        break
                    }
                }
                if {$free} break
                incr level
            }
            lappend placed [list $net $level $x1 $x2 $fast]
            set ty [expr {$level * $pitch}]
            dict lappend segments $net [list $a $b $ty]
            rect m1 $x1 [expr {$ty - 0.13}] $x2 [expr {$ty + 0.13}]
        }
    }
    return [list $segments [llength $placed]]
}

# Levels of the tracks that a local pin at px joins
proc pin_levels {segments net px} {
    set levels {}
    foreach part [dict get $segments $net] {
        lassign $part a b ty
        if {$px >= $a - 0.001 && $px <= $b + 0.001} {lappend levels $ty}
    }
    return $levels
}

set local_pins {}
set channel_pins {}
foreach p $pins {
    if {[lindex $p 0] in $local_nets} {
        lappend local_pins $p
    } else {
        lappend channel_pins $p
    }
}

set band_pitch 0.6
lassign [band_tracks $local_pins $band_pitch] band_segments band_count

set top 0.0
dict for {net parts} $band_segments {
    foreach part $parts {set top [expr {max($top, [lindex $part 2] + 0.5)}]}
}
foreach p $pins {
    if {[lindex $p 2] > $top} {set top [lindex $p 2]}
}
set channel_y [expr {max($top, $row_top) + 1.5}]
# INP follows AC down the turn-on ramp while INN stays at the on offset
# behind the ladder's tens of kilohms, so their long tracks from the ladders
# to the pair keep a track between them.
set channel_apart {{INN INP}}
set pitch 0.7
lassign [tracks $channel_pins $channel_y $pitch m3 0.17] track span track_count

# Metal2 stubs up to the tracks. A pin close to the last via of its net,
# with no other pin between them, joins that via on metal2.
set last_via [dict create]
set previous ""
foreach p [lsort -real -index 1 $pins] {
    lassign $p net px py
    set levels {}
    if {$net in $local_nets} {
        set levels [pin_levels $band_segments $net $px]
        set ty [tcl::mathfunc::max {*}$levels]
        set half 0.13
    } else {
        set ty [expr {$channel_y + [dict get $track $net] * $pitch}]
        set half 0.185
    }
    rect m2 [expr {$px - 0.07}] $py [expr {$px + 0.07}] $ty
    if {[llength $levels] > 1} {
        foreach level $levels {via1 $px $level h}
        dict set last_via $net $px
    } elseif {$previous eq $net && [dict exists $last_via $net] && $px - [dict get $last_via $net] < 0.8} {
        rect m2 [dict get $last_via $net] [expr {$ty - $half}] [expr {$px + 0.07}] [expr {$ty + $half}]
    } else {
        if {$net in $local_nets} {
            via1 $px $ty h
        } else {
            via2 $px $ty
        }
        dict set last_via $net $px
    }
    set previous $net
}

# ---------------------------------------------------------------------------
# Ports, labelled on their tracks
# ---------------------------------------------------------------------------

set ports {AC PGND GATE ON_BY0 ON_BY1 ON_BY2 OFF_BY0 OFF_BY1 OFF_BY2 SHORT_ON
           SHORT_OFF LOCKB EN VBP PD VCTL GND}
set index 1
foreach net $ports {
    if {$net in {AC PGND}} {
        # the switch's current leaves on its own bus, not on a channel track
        lassign [expr {$net eq "AC" ? $ac_bus : $pg_bus}] x1 y1 x2 y2
        set y1 [expr {$y1 + $power_yoff}]
        set y2 [expr {$y2 + $power_yoff}]
        rect m3 $x1 $y1 $x2 $y2
        box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    } else {
        lassign [dict get $span $net] a b
        set ty [expr {$channel_y + [dict get $track $net] * $pitch}]
        box values [q [expr {$a - 0.2}]]um [q [expr {$ty - 0.17}]]um [q $a]um [q [expr {$ty + 0.17}]]um
    }
    label $net c metal3
    port make $index
    incr index
}

puts "half_core: [llength $pins] pins on $band_count local and $track_count channel tracks, [q $cell_x2] um long"
# Written flat: Magic derives the high-voltage implant cell by cell, and a
# gap under 0.7 um between a device cell's implant and its ring's stays open
# (hvi.2a) unless parent paint happens to cross it.
cellname rename half_core half_core_cells
flatten half_core
load half_core
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
