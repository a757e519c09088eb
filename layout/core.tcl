namespace eval bjt {
    variable pitch_x 6.7            ;# npn13G2 pSD outline
    variable pitch_y 7.11
    variable pins                   ;# net {x y} on core_bjt's top edge
}

# DRAWING PROCEDURES

proc bjt::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc bjt::via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc bjt::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

proc bjt::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Contacts stay 0.15 um inside the Activ (Cnt.c, Cnt.g2)
proc bjt::ptap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc bjt::ptap_ring {x1 y1 x2 y2} {
    ptap_strip $x1 $y1 $x2 [expr {$y1 + 0.6}]
    ptap_strip $x1 [expr {$y2 - 0.6}] $x2 $y2
    ptap_strip $x1 $y1 [expr {$x1 + 0.6}] $y2
    ptap_strip [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# NPN SITES
# A site is centred on the emitter of the kit's npn13G2. Collector and base are joined on Metal1 beside the emitter and taken to a
# Metal2 row track above the site (upper) or below it (lower). A dummy ties
# them to its own emitter.
proc bjt::site {kind x y} {
    place npn13G2 $x $y
    # the strap joining the kit's collector and base bars keeps 0.22 um from
    # the emitter's Metal1, which is 0.7 um wide over a 1.56 um run (M1.e)
    rect metal1 [expr {$x + 0.57}] [expr {$y - 1.25}] [expr {$x + 0.925}] [expr {$y + 1.26}]
    switch $kind {
        upper {
            rect metal1 [expr {$x - 0.3}] [expr {$y + 1.02}] [expr {$x + 0.3}] [expr {$y + 2.6}]
            via via1 $x [expr {$y + 2.3}]
        }
        lower {
            rect metal1 [expr {$x - 0.3}] [expr {$y - 2.6}] [expr {$x + 0.3}] [expr {$y - 1.01}]
            via via1 $x [expr {$y - 2.3}]
        }
        dummy {
            rect metal1 [expr {$x - 0.3}] [expr {$y + 1.02}] [expr {$x + 0.3}] [expr {$y + 1.7}]
            rect metal2 [expr {$x - 0.3}] [expr {$y + 0.5}] [expr {$x + 0.3}] [expr {$y + 1.7}]
            via via1 $x [expr {$y + 1.4}]
        }
    }

    # every emitter has its own Via2 to the column strap
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Square array of sites, the first site centred on x0 y0, with a Metal3
# emitter strap a column, VSS bars over the top and bottom of its ptap ring,
# and the ring 0.5 um outside the outlines. Returns the ring's outer box.
proc bjt::npn_array {n x0 y0 kind_of} {
    variable pitch_x
    variable pitch_y
    set xl [expr {$x0 - 3.35 - 1.1}]
    set xr [expr {$x0 + ($n - 1) * $pitch_x + 3.35 + 1.1}]
    set yb [expr {$y0 - 3.33 - 1.1}]
    set yt [expr {$y0 + ($n - 1) * $pitch_y + 3.78 + 1.1}]
    for {set row 0} {$row < $n} {incr row} {
        for {set col 0} {$col < $n} {incr col} {
            site [$kind_of $col $row $n] [expr {$x0 + $col * $pitch_x}] [expr {$y0 + $row * $pitch_y}]
        }
    }

    for {set col 0} {$col < $n} {incr col} {
        set x [expr {$x0 + $col * $pitch_x}]
        rect metal3 [expr {$x - 0.6}] [expr {$yb - 0.2}] [expr {$x + 0.6}] [expr {$yt + 0.2}]
        foreach y [list [expr {$yb + 0.3}] [expr {$yt - 0.3}]] {
            rect metal2 [expr {$x - 1.1}] [expr {$y - 0.3}] [expr {$x + 1.1}] [expr {$y + 0.3}]
            via via1 [expr {$x - 0.6}] $y
            via via2 [expr {$x + 0.6}] $y
        }
    }
    set x1 [expr {$x0 - 0.6}]
    set x2 [expr {$x0 + ($n - 1) * $pitch_x + 0.6}]
    rect metal3 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.8}]
    rect metal3 $x1 [expr {$yt - 0.8}] $x2 [expr {$yt + 0.2}]
    ptap_ring $xl $yb $xr $yt
    return [list $xl $yb $xr $yt]
}

# Q1 and Q2: nine blocks of 4 by 4 with Q1 in the centre, in a ring of
# dummies. Q3: 4 by 4 in its own ring.
proc bjt::kind_main {col row n} {
    if {$col == 0 || $col == $n - 1 || $row == 0 || $row == $n - 1} {return dummy}
    if {$col >= 5 && $col <= 8 && $row >= 5 && $row <= 8} {return lower}
    return upper
}

proc bjt::kind_q3 {col row n} {
    if {$col == 0 || $col == $n - 1 || $row == 0 || $row == $n - 1} {return dummy}
    return upper
}

# Metal2 track of a row of sites, ending in a Via2 on a Metal3 spine at xs
proc bjt::track {xa xs y} {
    rect metal2 [expr {min($xa, $xs - 0.3)}] [expr {$y - 0.3}] [expr {max($xa, $xs + 0.3)}] [expr {$y + 0.3}]
    via via2 $xs $y
}

# RESISTOR ROW
# Units are 3 um apart with their heads at +-4.34 um. Neighbours in a chain
# share a Metal2 bar at the heads. A kR link that steps over an R unit, and
# every R link, go out on Metal2 stubs to a Metal3 track: 5.5 um out for kR,
# 6.7 um for R.
proc bjt::stub {x yrow side to} {
    rect metal2 [expr {$x - 0.25}] [expr {$yrow + $side * 4.3}] [expr {$x + 0.25}] [expr {$yrow + $side * ($to + 0.3)}]
    via via2 $x [expr {$yrow + $side * $to}]
}

proc bjt::link {xa xb yrow side at} {
    if {$at == 0} {
        set y [expr {$yrow + $side * 4.34}]
        rect metal2 $xa [expr {$y - 0.185}] $xb [expr {$y + 0.185}]
        return
    }
    stub $xa $yrow $side $at
    stub $xb $yrow $side $at
    set y [expr {$yrow + $side * $at}]
    rect metal3 [expr {min($xa, $xb) - 0.25}] [expr {$y - 0.25}] [expr {max($xa, $xb) + 0.25}] [expr {$y + 0.25}]
}

# chain end taken out past the tracks to a Via3; returns that point
proc bjt::chain_end {x yrow side} {
    rect metal2 [expr {$x - 0.25}] [expr {$yrow + $side * 4.3}] [expr {$x + 0.25}] [expr {$yrow + $side * 8.2}]
    via via2 $x [expr {$yrow + $side * 8.0}]
    rect metal3 [expr {$x - 0.3}] [expr {$yrow + $side * 7.7}] [expr {$x + 0.3}] [expr {$yrow + $side * 8.8}]
    via via3 $x [expr {$yrow + $side * 8.55}]
    return [list $x [expr {$yrow + $side * 8.55}]]
}

# 44 units: a dummy at each end, R in slots 4 12 20 29 37 of the 42 between,
# kR (RK0 to RK34, then the half unit RH1 RH2) in the rest. The dummies' heads
# go to the ring at xl and xr.
proc bjt::resistor_row {unit x0 yrow xl xr} {
    set r_slots {4 12 20 29 37}
    for {set k 0} {$k < 44} {incr k} {
        place $unit [expr {$x0 + 3.0 * $k}] $yrow
    }
    foreach x [list $x0 [expr {$x0 + 3.0 * 43}]] edge [list $xl $xr] {
        foreach side {1 -1} {
            set y [expr {$yrow + $side * 4.34}]
            rect metal1 $x [expr {$y - 0.145}] $edge [expr {$y + 0.145}]
        }
    }
    set kr {}
    for {set slot 0} {$slot < 42} {incr slot} {
        set slot_x($slot) [expr {$x0 + 3.0 * ($slot + 1)}]
        if {$slot ni $r_slots} {lappend kr $slot}
    }

    # kR from VBG_RAW on RK0's top, links alternating bottom and top
    for {set j 0} {$j < 34} {incr j} {
        set a [lindex $kr $j]
        set b [lindex $kr [expr {$j + 1}]]
        link $slot_x($a) $slot_x($b) $yrow [expr {$j % 2 ? 1 : -1}] [expr {$b - $a > 1 ? 5.5 : 0}]
    }
    lassign [lrange $kr 34 36] rk34 rh1 rh2
    link $slot_x($rk34) $slot_x($rh2) $yrow -1 0
    link $slot_x($rh1) $slot_x($rh2) $yrow 1 0

    # R from VB on R0's top (slot 37) to q2 on R4's bottom (slot 4)
    set r [lreverse $r_slots]
    for {set j 0} {$j < 4} {incr j} {
        link $slot_x([lindex $r $j]) $slot_x([lindex $r [expr {$j + 1}]]) $yrow [expr {$j % 2 ? 1 : -1}] 6.7
    }

    dict create \
        VBG_RAW [chain_end $slot_x([lindex $kr 0]) $yrow 1] \
        VB [chain_end $slot_x(37) $yrow 1] \
        q3 [chain_end $slot_x($rh2) $yrow 1] \
        q2 [chain_end $slot_x(4) $yrow -1]
}

# CORE_BJT
# The main array (Q1, Q2) and the Q3 cluster side by side, their rings
# joined, and the resistor row above both inside a ring of its own.
proc bjt::draw {} {
    variable pitch_x
    variable pitch_y
    variable pins

    # Single contacts rather than bars, which fail CntB.h1, and no guard
    # ring of the unit's own because the row has one.
    set unit [magic::gencell_makecell sg13g2::rppd w 2 l 8.2 bar 0 guard 0]

    load core_bjt
    set x0 6.75
    set y0 5.23
    lassign [npn_array 14 $x0 $y0 bjt::kind_main] mxl myb mxr myt
    set qx0 [expr {$mxr + 2.4 + 4.45}]
    set qy0 [expr {$myt - 1.1 - 3.78 - 5 * $pitch_y}]
    lassign [npn_array 6 $qx0 $qy0 bjt::kind_q3] qxl qyb qxr qyt
    ptap_strip $mxr [expr {$myt - 0.6}] $qxl $myt

    # row tracks to the q2, VA and q3 spines
    set xq2 [expr {$mxl - 1.2}]
    set xva [expr {$mxr + 1.2}]
    set xq3 [expr {$qxr + 1.2}]
    for {set row 1} {$row <= 12} {incr row} {
        track [expr {$x0 + 12 * $pitch_x + 0.5}] $xq2 [expr {$y0 + $row * $pitch_y + 2.3}]
    }
    for {set row 5} {$row <= 8} {incr row} {
        track [expr {$x0 + 5 * $pitch_x - 0.5}] $xva [expr {$y0 + $row * $pitch_y - 2.3}]
    }
    for {set row 1} {$row <= 4} {incr row} {
        track [expr {$qx0 + $pitch_x - 0.5}] $xq3 [expr {$qy0 + $row * $pitch_y + 2.3}]
    }
    rect metal3 [expr {$xva - 0.5}] [expr {$y0 + 5 * $pitch_y - 2.8}] [expr {$xva + 0.5}] [expr {$myt - 1.5}]
    rect metal3 [expr {$xq3 - 0.5}] [expr {$qy0 + $pitch_y + 1.8}] [expr {$xq3 + 0.5}] [expr {$qyt + 3.0}]

    # resistor row
    set yrow [expr {$myt + 9.6}]
    set ytop [expr {$yrow + 10.5}]
    set ends [resistor_row $unit [expr {($mxl + $qxr) / 2.0 - 64.5}] $yrow [expr {$mxl + 0.3}] [expr {$qxr - 0.3}]]
    ptap_ring $mxl [expr {$myt - 0.6}] $qxr $ytop
    rect metal3 $mxl [expr {$ytop - 1.1}] $qxr $ytop
    for {set x [expr {$mxl + 2.0}]} {$x < $qxr - 2.0} {set x [expr {$x + 10.0}]} {
        set y [expr {$ytop - 0.3}]
        rect metal2 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
        via via1 [expr {$x - 0.25}] $y
        via via2 [expr {$x + 0.25}] $y
    }

    # chain ends on Metal4
    lassign [dict get $ends q2] x y
    rect metal3 [expr {$xq2 - 0.5}] [expr {$y0 + $pitch_y + 1.8}] [expr {$xq2 + 0.5}] [expr {$y + 0.3}]
    via via3 $xq2 $y
    rect metal4 $xq2 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    lassign [dict get $ends q3] x y
    via via3 $xq3 [expr {$qyt + 2.6}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$xq3 + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$xq3 - 0.3}] [expr {$qyt + 2.3}] [expr {$xq3 + 0.3}] [expr {$y + 0.3}]
    via via3 $xva [expr {$myt - 1.8}]
    rect metal4 [expr {$xva - 0.3}] [expr {$myt - 2.1}] [expr {$xva + 0.3}] $ytop

    # pins on the top edge
    set pins [dict create VA [list $xva $ytop]]
    foreach net {VBG_RAW VB} {
        lassign [dict get $ends $net] x y
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $ytop
        dict set pins $net [list $x $ytop]
    }
    dict for {net point} $pins {
        lassign $point x y
        pin $net metal4 [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] $y
    }
    pin VSS metal3 $mxl [expr {$ytop - 1.1}] $qxr $ytop
    dict set pins VSS [list $qxr $ytop]
}
# CORE
# core_amp sits right over core_bjt. VA, VB and VBG_RAW drop from the
# amplifier's Metal3 columns to Metal4 runs in the narrow gap between the two
# and on to core_bjt's pins. VA takes the lowest run and VBG_RAW, whose pin is
# far left of the columns, the highest, so that no pin comes up across a run.
# The ports leave on Metal4 runs over the amplifier's resistor bank to the
# right edge, VSS on core_bjt's top bar.
proc bjt::top {} {
    variable pins
    foreach cell {core_amp core_bjt} {
        load $cell
        select top cell
        set bbox($cell) [select bbox]
        select clear
    }
    lassign $bbox(core_amp) amp_x1 amp_y1 amp_x2 amp_y2

    load core
    place core_bjt 0 0
    set bjt_top [lindex [dict get $pins VSS] 1]
    set ax [expr {-$amp_x1}]
    set ay [expr {$bjt_top + 2.5 - $amp_y1}]
    place core_amp $ax $ay
    set right [expr {max($ax + $amp_x2, [lindex $bbox(core_bjt) 2])}]

    set y [expr {$bjt_top + 0.6}]
    foreach net {VA VB VBG_RAW} {
        lassign [dict get $pins $net] xb
        lassign $amp::column($net) cx width
        set x [expr {$ax + $cx}]
        set w2 [expr {$width / 2.0}]
        rect metal3 [expr {$x - $w2}] [expr {$y - 0.3}] [expr {$x + $w2}] [expr {$ay + $amp_y1 + 0.5}]
        rect via3 [expr {$x - $w2}] [expr {$y - 0.3}] [expr {$x + $w2}] [expr {$y + 0.3}]
        rect metal4 $x [expr {$y - 0.3}] $xb [expr {$y + 0.3}]
        rect metal4 [expr {$xb - 0.3}] [expr {$bjt_top - 1.0}] [expr {$xb + 0.3}] [expr {$y + 0.3}]
        set y [expr {$y + 0.9}]
    }

    set y [expr {$ay + $amp::edge_y}]
    foreach net {VBG_RAW PDN PDN_B PG_OUT PG IBIAS VDD} {
        set half [expr {$net eq "VDD" ? 1.0 : 0.3}]
        set y [expr {$y + $half}]
        lassign $amp::column($net) cx width
        set x [expr {$ax + $cx}]
        set w2 [expr {$width / 2.0}]
        rect via3 [expr {$x - $w2}] [expr {$y - $half}] [expr {$x + $w2}] [expr {$y + $half}]
        pin $net metal4 [expr {$x - $w2}] [expr {$y - $half}] $right [expr {$y + $half}]
        set y [expr {$y + $half + 0.4}]
    }

    lassign $amp::column(VSS) cx width
    set x [expr {$ax + $cx}]
    rect metal3 [expr {$x - $width / 2.0}] [expr {$bjt_top - 1.1}] [expr {$x + $width / 2.0}] [expr {$ay + $amp_y1 + 0.5}]
    pin VSS metal3 [expr {[lindex [dict get $pins VSS] 0] - 1.0}] [expr {$bjt_top - 1.1}] $right $bjt_top
}

# CORE_AMP

namespace eval amp {
    variable tracks {}      ;# net y x1 x2 layer, joined to the net's column later
    variable column
    variable nwell {}       ;# body net, then the boxes of its rows
    variable edge_y         ;# lowest free Metal4 over the bank, for the port runs
}

# DRAWING PROCEDURES
# The device procedures are shared with the periphery; every strap and NWell
# box that they draw is kept here until the channel is routed.

source [file join [file dirname [info script]] devices.tcl]
namespace eval amp {
    namespace import ::dev::*
}
set dev::client amp

proc amp::nwell_box {body x1 y1 x2 y2} {
    variable nwell
    dict lappend nwell $body [list $x1 $y1 $x2 $y2]
}

# RESISTOR BANK
# Each item is {l bottom top}: nets at the two heads. Neighbouring heads of a
# local net share an M2 bar, and a local net whose heads are further apart
# (the middle node of an ABBA pair) gets an M3 bar over the heads between.
# The heads of a net with a column reach one M4 track of that net on M3,
# under the bank, or over it for a net on top heads alone.
proc amp::res_bank {x0 y0 pitch items} {
    variable tracks
    variable column
    set heads {}
    set k 0
    foreach item $items {
        lassign $item l bottom top
        set x [expr {$x0 + $k * $pitch}]
        place rppd $x [expr {$y0 + $l / 2.0 + 0.24}] w 1 l $l bar 0 guard 0
        lappend heads [list $bottom $x $y0] [list $top $x [expr {$y0 + $l + 0.48}]]
        incr k
    }

    set local {}
    foreach head $heads { dict lappend local [lindex $head 0] $head }
    set y1 [tcl::mathfunc::max {*}[lmap head $heads {lindex $head 2}]]
    set drop 0
    set rise 0
    dict for {net list} $local {
        if {![info exists column($net)]} {
            lassign $list a b
            lassign $a - xa y
            set xb [lindex $b 1]
            if {abs($xb - $xa - $pitch) < 0.01} {
                rect metal2 $xa [expr {$y - 0.185}] $xb [expr {$y + 0.185}]
            } else {
                via via2 $xa $y
                via via2 $xb $y
                rect metal3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
            }
            continue
        }
        if {[tcl::mathfunc::min {*}[lmap head $list {lindex $head 2}]] > $y0} {
            set ty [expr {$y1 + 1.0 + $rise * 0.8}]
            incr rise
        } else {
            set ty [expr {$y0 - 1.0 - $drop * 0.8}]
            incr drop
        }
        set xs {}
        foreach head $list {
            lassign $head - x y
            via via2 $x $y
            rect metal3 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
            via via3 $x $ty
            lappend xs $x
        }
        lappend tracks [list $net $ty [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] metal4]
    }
}

# MIM CAPACITOR
# Bottom plate (Metal5) and top plate (TopMetal1) both come out on the left
# as M4 straps.
proc amp::mim {x y size bottom top} {
    variable tracks
    place cap_cmim [expr {$x + $size / 2.0 + 0.6}] [expr {$y + $size / 2.0 + 0.6}] \
        w $size l $size wmax 60 lmax 60
    set yb [expr {$y + 6.0}]
    rect metal5 [expr {$x - 3.0}] [expr {$yb - 1.0}] [expr {$x + 1.0}] [expr {$yb + 1.0}]
    rect via4 [expr {$x - 2.8}] [expr {$yb - 0.8}] [expr {$x - 1.2}] [expr {$yb + 0.8}]
    rect metal4 [expr {$x - 3.0}] [expr {$yb - 1.0}] [expr {$x - 1.0}] [expr {$yb + 1.0}]
    lappend tracks [list $bottom $yb [expr {$x - 3.0}] [expr {$x - 1.0}] metal4 2.0]

    set yt [expr {$y + $size - 6.0}]
    rect metal6 [expr {$x - 6.0}] [expr {$yt - 1.5}] [expr {$x + 2.0}] [expr {$yt + 1.5}]
    rect metal5 [expr {$x - 6.0}] [expr {$yt - 1.5}] [expr {$x - 3.0}] [expr {$yt + 1.5}]
    rect via5 [expr {$x - 5.5}] [expr {$yt - 1.0}] [expr {$x - 3.5}] [expr {$yt + 1.0}]
    rect via4 [expr {$x - 5.5}] [expr {$yt - 0.8}] [expr {$x - 3.5}] [expr {$yt + 0.8}]
    rect metal4 [expr {$x - 6.0}] [expr {$yt - 1.0}] [expr {$x - 3.0}] [expr {$yt + 1.0}]
    lappend tracks [list $top $yt [expr {$x - 6.0}] [expr {$x - 3.0}] metal4 2.0]
}

# CHANNEL
# One M3 column a net, from the mirror rows' end dummies to the bank. Each
# track is carried to its column and dropped on it.
proc amp::columns {x0 nets} {
    variable column
    set x $x0
    foreach net $nets {
        set width [expr {$net in {VDD VSS} ? 2.0 : 0.3}]
        set column($net) [list [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + 0.3}]
    }
    return $x
}

proc amp::channel {pins} {
    variable tracks
    variable column
    set reach {}
    foreach track $tracks {
        lassign $track net ty tx1 tx2 layer
        set height [expr {[llength $track] > 5 ? [lindex $track 5] : 0.3}]
        if {![info exists column($net)]} {
            rect $layer $tx1 [expr {$ty - $height / 2}] $tx2 [expr {$ty + $height / 2}]
            continue
        }
        lassign $column($net) cx width
        rect $layer [expr {min($tx1, $cx - 0.25)}] [expr {$ty - $height / 2}] \
            [expr {max($tx2, $cx + 0.25)}] [expr {$ty + $height / 2}]
        via [dict get {metal2 via2 metal4 via3} $layer] $cx $ty
        dict lappend reach $net $ty
    }
    dict for {net ys} $reach {
        lassign $column($net) cx width
        set y1 [expr {$net in $pins ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.3}]
        rect metal3 [expr {$cx - $width / 2}] $y1 [expr {$cx + $width / 2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}

proc amp::pin {net} {
    variable column
    lassign $column($net) cx width
    box [snap [expr {$cx - $width / 2}]]um 0um [snap [expr {$cx + $width / 2}]]um 1um
    label $net s metal3
    port make
}

# CELL
proc draw_core_amp {} {
    set amp::tracks {}
    set amp::nwell {}
    array unset amp::column
    units microns
    load core_amp
    box -1000um -1000um 1000um 1000um
    select area
    delete

    set mirror_gates [list VDD {*}[lrepeat 8 PG] VDD]
    set x0 1.5
    set y 1.0

    # NMOS: input-side sinks and cascodes
    set y [amp::mos_row nmos $x0 $y {
        {nmos 8 4 {NSINK NSINK} {sd NSINK sd}}
        {nmos 8 4 {NSINK NSINK} {s1 f1 s1}}
        {nmos 8 4 {NSINK NSINK} {s2 f2 s2}}
        {nmos 8 4 {NSINK NSINK} {s2 f2 s2}}
        {nmos 8 4 {NSINK NSINK} {s1 f1 s1}}
        {nmos 4 2 {NCAS} {f1 x1}}
        {nmos 4 2 {NCAS} {f2 x2}}
        {nmos 2 0.45 {PDN} {VSS NSINK}}
    }]

    # NMOS: output sink and bias
    set y [amp::mos_row nmos $x0 [expr {$y + 0.5}] {
        {nmos 8 10 {NBIAS NBIAS} {VSS PG_OUT VSS}}
        {nmos 4 10 {NBIAS} {VSS NBIAS}}
        {nmos 2 10 {NBIAS} {VSS PCAS}}
        {nmos 2 2 {NCAS} {n2 NCAS}}
        {nmos 4 4 {n2} {VSS n2}}
        {nmos 2 0.45 {PDN} {VSS NBIAS}}
        {nmos 2 0.45 {PDN} {VSS NCAS}}
    }]

    # PMOS: cascodes, output stage, power-down switches
    set y [expr {$y + 3.0}]
    set y [amp::mos_row pmos $x0 $y {
        {pmos 7.5 1 {PCAS PCAS PCAS PCAS} {sa VA sa VA sa}}
        {pmos 7.5 1 {PCAS PCAS PCAS PCAS} {sb VB sb VB sb}}
        {pmos 7.5 1 {PCAS PCAS PCAS PCAS} {sc VBG_RAW sc VBG_RAW sc}}
        {pmos 7.5 1 {PCAS PCAS PCAS PCAS} {si IBIAS si IBIAS si}}
        {pmos 8 4 {x2 x2 x2 x2} {VDD PG_OUT VDD PG_OUT VDD}}
        {pmos 2 0.4 {PDN_B} {VDD PG}}
        {pmos 2 0.4 {PDN_B} {VDD PCAS}}
        {pmos 2 0.4 {PDN_B} {VDD x1}}
        {pmos 2 0.4 {PDN_B} {VDD x2}}
    }]

    # PMOS: folding loads, cascode bias
    set y [amp::mos_row pmos $x0 $y {
        {pmos 4 4 {x1} {p1 x1}}
        {pmos 4 4 {x1} {p2 x2}}
        {pmos 4 4 {x1} {x2 p2}}
        {pmos 4 4 {x1} {x1 p1}}
        {pmos 2 15 {PCAS} {VDD PCAS}}
        {pmos 3.75 8 {PG} {VDD NCAS}}
    }]

    # PMOS mirror, three rows of four pairs around a common centroid
    foreach drains {{sa sb sc si} {t NBIAS NSINK t} {si sc sb sa}} {
        set strips {VDD VDD}
        foreach drain $drains { lappend strips $drain VDD }
        lappend strips VDD
        set y [amp::mos_row pmos $x0 $y [list [list pmos 3.75 8 $mirror_gates $strips]]]
    }

    # Input pair, ABBA and BAAB rows with t-tied dummies at the ends
    # The pair sits in an NWell of its own on t, 2 um clear of the VDD well
    # (NW.b1 asks 1.8 um). With the well on VDD its junction carried supply
    # ripple onto t and through the gate capacitance into VA and VB.
    set y [expr {$y + 3.0}]
    foreach order {{A B B A} {B A A B} {A B B A} {B A A B}} {
        set gates t
        set strips {t t}
        foreach half $order {
            set gate [dict get {A VA B VB} $half]
            set drain [dict get {A f1 B f2} $half]
            lappend gates $gate $gate $gate $gate
            lappend strips $drain t $drain t
        }
        lappend gates t
        lappend strips t
        set y [amp::mos_row pmos $x0 $y [list [list pmos 10 4 $gates $strips]] t]
    }

    # One NWell a body net
    set nwell_x2 0
    dict for {net boxes} $amp::nwell {
        set edges {}
        foreach index {0 1 2 3} {
            lappend edges [lmap box $boxes {lindex $box $index}]
        }
        lassign $edges x1 y1 x2 y2
        set nwell_x2 [expr {max($nwell_x2, [tcl::mathfunc::max {*}$x2])}]
        amp::rect nwell [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] \
            [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]
    }

    # Channel
    # The columns start over the mirror rows' end dummies (9.7 um inside the
    # NWell edge), so that no active finger has Metal3 over it.
    set pins {VDD VSS PDN PDN_B PG_OUT PG IBIAS VBG_RAW VA VB}
    set nets [concat $pins {PCAS NBIAS NCAS NSINK sa sb sc si t f1 f2 x1 x2 s1 s2 sd p1 p2 n2 z}]
    set cx1 [amp::columns [expr {$nwell_x2 - 9.7}] $nets]

    # Passives
    # RN1, RN2 and RP1, RP2 in ABBA order, each quad between two dummies tied
    # to VSS. The MIM capacitor sits above the bank, beside the input pair
    # rows, and the zero resistor has both ends at its top to keep z short.
    set bank_x [expr {$cx1 + 0.6}]
    set bank_y 7.6
    set pitch 2.6
    set bank {
        {80 VSS VSS} {80 s1 s1m} {80 s2 s2m} {80 VSS s2m} {80 VSS s1m} {80 VSS VSS}
        {80 sd sd1} {80 sd2 sd1} {80 sd2 sd3} {80 VSS sd3}
        {100 VSS VSS} {100 VDD p1m} {100 VDD p2m} {100 p2 p2m} {100 p1 p1m} {100 VSS VSS}
        {125 zm x2} {125 zm z}
    }
    amp::res_bank $bank_x $bank_y $pitch $bank
    set bank_x2 [expr {$bank_x + ([llength $bank] - 1) * $pitch + 0.7}]
    amp::mim [expr {$bank_x2 - 51.2}] [expr {$bank_y + 126.0}] 50 PG_OUT z
    set amp::edge_y [expr {$bank_y - 0.5}]

    amp::channel $pins
    foreach net $pins { amp::pin $net }
    select top cell
}

# BUILD
file delete core.gds core_magic.gds

# The npn13G2 is the kit's own cell, kept read-only so that its layers are
# written back unchanged. Magic's npn generator gives GDS that the kit's DRC
# deck refuses.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
bjt::draw
draw_core_amp
bjt::top
load core
gds write core_magic.gds

# Magic writes rppd cells without EXTBlock (111/0). It is added over each
# unit's salicide block and the pSD around it.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - core_magic.gds core.gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd, salblock, extblock = layout.layer(14, 0), layout.layer(28, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        body = db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert((db.Region(cell.shapes(psd)).interacting(body) + body).merged())
layout.write(sys.argv[2])
}
file delete core_magic.gds
quit -noprompt
