namespace eval per {
    variable width 68.0             ;# cell width, the Miller capacitor sets it
    variable device_x 19.5          ;# left edge of the devices, right of the channel
    variable tracks {}              ;# net y x1 x2 layer height
    variable pins {}                ;# net side y
    variable column                 ;# net -> x width
}

# DRAWING PROCEDURES
# The device procedures are shared with the core.

source [file join [file dirname [info script]] devices.tcl]
namespace eval per {
    namespace import ::dev::*
}
set dev::client per

proc per::nwell_box {body x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# RESISTOR BANK
# Upright units in series with their bottom heads on y0. Neighbours share an
# M2 bar at alternate ends, so both ends of an even chain are at the bottom.
# Each end drops on M3 to an M4 track at its y in ends.
proc per::res_bank {model w l x0 y0 pitch nets ends} {
    set count [expr {[llength $nets] - 1}]
    set ytop [expr {$y0 + $l + 0.48}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        place $model $x [expr {$y0 + $l / 2.0 + 0.24}] w $w l $l bar 0 guard 0
        if {$k > 0} {
            set y [expr {$k % 2 ? $ytop : $y0}]
            rect metal2 [expr {$x - $pitch}] [expr {$y - 0.185}] $x [expr {$y + 0.185}]
        }
    }
    set last [expr {$count - 1}]
    foreach net [list [lindex $nets 0] [lindex $nets end]] \
            x [list $x0 [expr {$x0 + $last * $pitch}]] \
            y [list $y0 [expr {$last % 2 ? $y0 : $ytop}]] \
            ty $ends {
        drop $net $x $y $ty
    }
}

# resistor head to an M4 track
proc per::drop {net x y ty} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
    via via3 $x $ty
    track $net $ty [expr {$x - 0.2}] [expr {$x + 0.2}] metal4
}

# RANGE LADDER
# The 23 units lie turned in one column with a VSS dummy at each end. R1 to
# R12, R13 to R16 and R17 to R23 are each placed symmetric about the middle
# row (R20), so both tap ratios are common-centroid. Link j, the node
# between R(j) and R(j+1), is on the left for even j and on the right for
# odd j. Each head reaches an M3 lane of its node through an M2 stub. taps
# gives the link that each switch net takes.
proc per::ladder {x y0 taps} {
    set pitch 2.4
    set reach 3.24                  ;# unit centre to head
    set order {D 1 17 16 2 3 18 4 15 5 19 6 20 7 21 8 14 9 22 10 11 13 23 12 D}

    # node of each head: VSS, VREF or a link
    set spans {}
    set row 0
    foreach unit $order {
        set y [expr {$y0 + $row * $pitch}]
        place_turned rhigh $x $y w 2 l 6 bar 0 guard 0
        if {$unit eq "D"} {
            dict lappend spans {VSS left} $y
            dict lappend spans {VSS right} $y
        } else {
            set below [expr {$unit == 1 ? "VSS" : $unit - 1}]
            set above [expr {$unit == 23 ? "VREF" : $unit}]
            set side [expr {$unit % 2 ? "left" : "right"}]
            set other [expr {$unit % 2 ? "right" : "left"}]
            dict lappend spans [list $below $side] $y
            dict lappend spans [list $above $other] $y
        }
        incr row
    }

    # lanes packed from the units out
    foreach side {left right} {
        set ends {}
        dict for {key ys} $spans {
            if {[lindex $key 1] eq $side} {
                lappend ends [list $key [tcl::mathfunc::min {*}$ys]]
            }
        }
        set last {}
        foreach end [lsort -real -index 1 $ends] {
            lassign $end key lo
            set lane 0
            while {$lane < [llength $last] && [lindex $last $lane] > $lo - 1.0} { incr lane }
            set hi [tcl::mathfunc::max {*}[dict get $spans $key]]
            if {$lane == [llength $last]} { lappend last $hi } else { lset last $lane $hi }
            dict set lane_of $key $lane
        }
    }

    dict for {key ys} $spans {
        lassign $key node side
        set sign [expr {$side eq "left" ? -1 : 1}]
        set lx [expr {$x + $sign * ($reach + 0.9 + [dict get $lane_of $key] * 0.8)}]
        foreach y $ys {
            rect metal2 [expr {$x + $sign * $reach}] [expr {$y - 0.15}] [expr {$lx + $sign * 0.2}] [expr {$y + 0.15}]
            via via2 $lx $y
        }
        set lo [tcl::mathfunc::min {*}$ys]
        rect metal3 [expr {$lx - 0.2}] [expr {$lo - 0.2}] [expr {$lx + 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]

        # ladder outputs on M4
        set net [expr {$node in {VSS VREF} ? $node : ""}]
        dict for {switch link} $taps {
            if {$node eq $link} { set net $switch }
        }
        if {$net ne ""} {
            via via3 $lx $lo
            track $net $lo [expr {$lx - 0.2}] [expr {$lx + 0.2}] metal4
        }
    }
    return [expr {$y0 + ([llength $order] - 1) * $pitch}]
}

# MIM CAPACITORS
# The contacts lie in the strip left of the filter capacitors, so Metal5
# under every capacitor is its own plate alone. A bottom plate reaches an M4
# pad over the VSS column on a Metal5 strap, a top plate a TopMetal1 spine.
proc per::mim {x y size} {
    place cap_cmim [expr {$x + $size / 2.0 + 0.6}] [expr {$y + $size / 2.0 + 0.6}] \
        w $size l $size wmax 70 lmax 70
}

proc per::bottom_contact {net x y} {
    rect metal5 0.5 [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via4 0.9 [expr {$y - 0.6}] 2.1 [expr {$y + 0.6}]
    track $net $y 0.5 2.5 metal4 2.0
}

proc per::top_strap {x y} {
    rect metal6 3.0 [expr {$y - 1.5}] [expr {$x + 2.0}] [expr {$y + 1.5}]
}

# TopMetal1 spine down to M4
proc per::top_contact {net y} {
    rect metal5 3.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
    rect via5 3.4 [expr {$y - 0.6}] 4.6 [expr {$y + 0.6}]
    rect via4 3.4 [expr {$y - 0.6}] 4.6 [expr {$y + 0.6}]
    track $net $y 3.0 5.0 metal4 2.0
}

# CHANNEL
# VSS and VDD columns on the left edge, then M3 lanes. A net takes the first
# lane that is free over its span, so nets of different blocks share lanes.
# Each track is carried left to its column, and a net with one track and no
# pin keeps it alone.
proc per::channel {} {
    variable tracks
    variable pins
    variable column
    variable device_x

    set spans {}
    foreach track $tracks {
        lassign $track net y
        dict lappend spans $net $y
    }
    foreach pin $pins {
        lassign $pin net side y
        dict lappend spans $net $y
    }
    array unset column
    set column(VSS) {1.5 2.0}
    set column(VDD) {3.9 2.0}
    set items {}
    dict for {net ys} $spans {
        if {$net in {VSS VDD}} continue
        if {[llength $ys] < 2 && [lsearch -index 0 $pins $net] < 0} continue
        lappend items [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set free {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net lo hi
        set lane 0
        while {$lane < [llength $free] && [lindex $free $lane] > $lo - 1.2} { incr lane }
        if {$lane == [llength $free]} { lappend free $hi } else { lset free $lane $hi }
        set column($net) [list [expr {5.5 + $lane * 0.8}] 0.4]
    }
    if {5.5 + [llength $free] * 0.8 > $device_x - 0.6} {
        error "channel needs [llength $free] lanes, more than fit left of the devices"
    }

    set reach {}
    foreach track $tracks {
        lassign $track net ty tx1 tx2 layer height
        if {![info exists column($net)]} {
            rect $layer $tx1 [expr {$ty - $height / 2}] $tx2 [expr {$ty + $height / 2}]
            continue
        }
        lassign $column($net) cx width
        set reach_x [expr {max(0.25, $width / 2.0)}]
        rect $layer [expr {min($tx1, $cx - $reach_x)}] [expr {$ty - $height / 2}] \
            [expr {max($tx2, $cx + $reach_x)}] [expr {$ty + $height / 2}]
        set type [dict get {metal2 via2 metal4 via3} $layer]
        if {$width > 1.0} {
            via $type [expr {$cx - 0.5}] $ty
            via $type [expr {$cx + 0.5}] $ty
        } else {
            via $type $cx $ty
        }
        dict lappend reach $net $ty
    }
    foreach pin $pins {
        lassign $pin net side y
        dict lappend reach $net $y
    }
    dict for {net ys} $reach {
        lassign $column($net) cx width
        rect metal3 [expr {$cx - $width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$cx + $width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}

proc per::pin_box {net layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make
}

# M4 pin from the column to the left or right edge
proc per::pin {net side y} {
    variable column
    variable width
    lassign $column($net) cx
    via via3 $cx $y
    set x1 [expr {$side eq "left" ? 0.0 : $cx - 0.25}]
    set x2 [expr {$side eq "left" ? $cx + 0.25 : $width}]
    rect metal4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    pin_box $net metal4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# PERIPHERY
proc per::draw {} {
    variable tracks
    variable pins
    variable width
    variable device_x
    set tracks {}
    set pins {}
    units microns
    load periphery
    box -1000um -1000um 1000um 1000um
    select area
    delete

    set x0 $device_x

    # NMOS: START-UP AND ENABLE
    set y [mos_row nmos $x0 4.0 {
        {nmos 1 10 {nref} {s VSS}}
        {nmos 2 10 {nref} {VSS nref}}
        {nmos 1 0.45 {PDN_B} {r14 nref}}
        {nmos 1 0.45 {PDN PDN} {nref VSS s}}
        {nmos 1 0.45 {s PDN} {VSS kick VSS}}
        {nmos 4 0.45 {EN PDN} {PDN VSS PDN_B}}
    }]
    lappend pins {EN right 8.0}

    # NMOS: START-UP PULL-DOWN, BUFFER SWITCHES, CLAMP REPLICA
    set y [mos_row nmos $x0 [expr {$y + 0.5}] {
        {nmos 0.5 10 {kick} {PG VSS}}
        {nmos 1 0.45 {PDN PDN} {IBIAS VSS VCL}}
        {nmos 2 0.45 {PDN} {VREF VSS}}
        {nmos 2 1 {VCL} {VCL VR}}
        {nmos 6 7 {VR} {VR VSS}}
    }]

    # BUFFER NMOS
    # MN1/MN2 and M3/M4 are each two fingers on one gate line.
    set y [mos_row nmos $x0 [expr {$y + 0.5}] {
        {nmos 4 4 {IBIAS IBIAS} {IBIAS VSS PBIAS}}
        {nmos 6 4 {Y Y} {Y VSS X}}
        {nmos 10 4 {X X} {VSS VREF VSS}}
        {nmos 10 1 {VCL VCL} {X VDD X}}
    }]

    # PMOS: START-UP, ENABLE, BUFFER SWITCH
    set y [mos_row pmos $x0 [expr {$y + 3.0}] {
        {pmos 3.75 8 {PG} {s VDD}}
        {pmos 1 0.4 {PDN s} {VDD ip kick}}
        {pmos 5 0.45 {EN EN PDN PDN} {VDD PDN VDD PDN_B VDD}}
        {pmos 1 0.4 {PDN_B} {PBIAS VDD}}
    }]

    # BUFFER CURRENT SOURCES
    # MP1, MP2 and MP3 share one diffusion and the PBIAS gate line (drains
    # PBIAS VREF TAIL VREF VREF), with VDD dummies beside it and MP4 last.
    set y [mos_row pmos $x0 $y {
        {pmos 8 2 {VDD} {VDD VDD}}
        {pmos 8 2 {PBIAS PBIAS PBIAS PBIAS PBIAS PBIAS PBIAS PBIAS}
            {PBIAS VDD VREF VDD TAIL VDD VREF VDD VREF}}
        {pmos 8 2 {VDD} {VDD VDD}}
        {pmos 2 4 {PBIAS} {VCL VDD}}
    }]

    # BUFFER INPUT PAIR
    # ABBA and BAAB rows of two-finger halves with TAIL dummies at the ends,
    # in an NWell of their own on TAIL 2 um clear of the VDD well.
    set y [expr {$y + 3.0}]
    foreach order {{A B B A} {B A A B}} {
        set gates TAIL
        set strips {TAIL TAIL}
        foreach half $order {
            set gate [dict get {A VBG B INN} $half]
            set drain [dict get {A X B Y} $half]
            lappend gates $gate $gate
            lappend strips $drain TAIL
        }
        lappend gates TAIL
        lappend strips TAIL
        set y [mos_row pmos $x0 $y [list [list pmos 10 2 $gates $strips]] TAIL]
    }
    lappend pins [list INN right [expr {$y - 4.0}]]
    set y_mos $y

    # RZ, X end at the top
    set rz_x [expr {$width - 2.5}]
    place rppd $rz_x [expr {4.0 + 70.24}] w 2 l 140 bar 0 guard 0
    drop CM $rz_x 4.0 5.0
    drop X $rz_x [expr {4.0 + 140.48}] [expr {4.0 + 140.48 + 1.0}]

    # NOISE FILTER
    # Its chain sits just over the input pair with VBG at the bottom. The
    # ladder's switches and the filter's power-down switches lie above it.
    set y_res [expr {max($y_mos + 4.7, 141.0)}]   ;# drops clear of the left pins
    set nets VBG_RAW
    for {set k 1} {$k < 8} {incr k} { lappend nets SEG$k }
    lappend nets VBG
    res_bank rhigh 2 85 [expr {$x0 + 1.5}] $y_res 2.4 $nets \
        [list [expr {$y_res - 1.0}] [expr {$y_res - 1.8}]]

    set y [mos_row nmos $x0 [expr {$y_res + 88.0}] {
        {nmos 4 0.45 {SEL_LOW SEL_HIGH} {T16 TAP T12}}
        {nmos 1 0.45 {RSEL SEL_LOW} {SEL_LOW VSS SEL_HIGH}}
        {nmos 1 0.45 {PDN PDN} {VBG_RAW VSS VBG}}
    }]
    lappend pins [list TAP right [expr {$y - 2.0}]] [list RSEL right [expr {$y - 4.0}]]
    set y [mos_row pmos $x0 [expr {$y + 3.0}] {
        {pmos 2 0.4 {RSEL SEL_LOW} {SEL_LOW VDD SEL_HIGH}}
    }]
    set y_top $y

    # START-UP CHAIN AND LADDER
    set y_start [expr {$y_res + 2.0}]
    set nets VDD
    for {set k 1} {$k <= 14} {incr k} { lappend nets r$k }
    res_bank rhigh 1 100 [expr {$x0 + 22.5}] $y_start 1.6 $nets \
        [list [expr {$y_start - 1.0}] [expr {$y_start - 1.8}]]
    set y [ladder [expr {$x0 + 35.5}] [expr {$y_start + 102.5}] {T16 16 T12 12}]
    set y_top [expr {max($y_top, $y + 2.0)}]

    # CAPACITORS
    # The Miller capacitor spans the cell at the bottom and its plates come
    # up into the contact strip. The filter capacitors are 0.25 um apart,
    # because abutting ones leave the top plates closer than TM1.b allows.
    # Their bottom plates, all on VSS, are joined across that gap into one
    # Metal5 plate: a 0.25 um space between plates 59.2 um wide breaks Mn.f.
    mim 0.5 0.0 66
    rect metal5 0.5 66.0 2.5 69.7
    rect via4 0.9 68.1 2.1 69.3
    track VREF 68.7 0.5 2.5 metal4 2.0
    rect metal6 3.0 60.0 5.0 73.5
    top_contact CM 72.0
    set y_cap 68.2
    foreach k {0 1 2 3} {
        set y [expr {$y_cap + $k * 59.45}]
        mim 8.5 $y 58
        if {$k < 3} { rect metal5 8.5 [expr {$y + 59.2}] 67.7 [expr {$y + 59.45}] }
        bottom_contact VSS 8.5 [expr {$y + 20.0}]
        top_strap 8.5 [expr {$y + 50.0}]
    }
    rect metal6 3.0 [expr {$y_cap + 48.5}] 5.0 [expr {$y + 51.5}]
    top_contact VBG [expr {$y_cap + 50.0}]
    set y_top [expr {max($y_top, $y + 59.2)}]

    # PINS AND SUPPLY STRAPS
    # The left pins are 1 um apart in the order of the core's right-edge pins
    # (VBG_RAW PDN PDN_B PG_OUT PG IBIAS), with none at PG_OUT.
    foreach net {VBG_RAW PDN PDN_B {} PG IBIAS} k {0 1 2 3 4 5} {
        if {$net ne ""} { lappend pins [list $net left [expr {132.64 + $k}]] }
    }
    lappend pins {VREF right 44.0}
    track VSS 1.5 0 $width metal4 3.0
    track VDD [expr {$y_top - 1.5}] 0 $width metal4 3.0
    channel
    foreach pin $pins {
        pin {*}$pin
    }
    pin_box VSS metal4 0 0 $width 3.0
    pin_box VDD metal4 0 [expr {$y_top - 3.0}] $width $y_top
    select top cell
}

# BUILD
file delete periphery.gds periphery_magic.gds
per::draw
load periphery
gds write periphery_magic.gds

# Magic writes rppd and rhigh cells without EXTBlock (111/0), and rhigh
# without nSD (7/0). EXTBlock is added over each unit's salicide block and the
# pSD around it, and rhigh gets nSD equal to its pSD.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - periphery_magic.gds periphery.gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
nsd, psd, salblock, extblock = (layout.layer(n, 0) for n in (7, 14, 28, 111))
for cell in layout.each_cell():
    if cell.name.startswith(("rppd_", "rhigh_")):
        body = db.Region(cell.shapes(salblock))
        implant = db.Region(cell.shapes(psd)).interacting(body)
        cell.shapes(extblock).insert((implant + body).merged())
        if cell.name.startswith("rhigh_"):
            cell.shapes(nsd).insert(implant.merged())

# Neighbouring units' EXTBlock closer than 0.31 um (EXTB.b) is joined.
top = layout.top_cell()
block = db.Region(top.begin_shapes_rec(extblock)).merged()
top.shapes(extblock).insert(block.sized(0.16 / layout.dbu).sized(-0.16 / layout.dbu) - block)
layout.write(sys.argv[2])
}
file delete periphery_magic.gds
quit -noprompt
