# Drawing procedures shared by the cell scripts. A cell script sources this
# file, imports the procedures into its own namespace and names that
# namespace in dev::client. track keeps each strap in the client's list
# tracks until the client routes its channel, and mos_row hands each PMOS
# row's NWell to the client's own nwell_box {body x1 y1 x2 y2}.

namespace eval dev {
    variable grid 0.005
    variable client ""
    namespace export snap rect via place place_turned track tie mos_row
}

proc dev::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc dev::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc dev::via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc dev::place {device x y args} {
    set def [magic::gencell_makecell sg13g2::$device {*}$args]
    box values 0 0 0 0
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
}

proc dev::place_turned {device x y args} {
    set def [magic::gencell_makecell sg13g2::$device {*}$args]
    box values 0 0 0 0
    getcell $def 90 child 0 0 parent [snap $x]um [snap $y]um
}

proc dev::track {net y x1 x2 {layer metal2} {height 0.3}} {
    variable client
    if {$client eq ""} {
        error "dev::client names no cell namespace"
    }
    lappend ${client}::tracks [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $layer $height]
}

# Substrate or well tie with an M2 strap
proc dev::tie {kind x1 x2 y net} {
    set diff [dict get {p hvpsd n hvnsd} $kind]
    set cont [dict get {p hvpsc n hvnsc} $kind]
    rect $diff $x1 $y $x2 [expr {$y + 1.0}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y + 0.3}] [expr {$x2 - 0.2}] [expr {$y + 0.7}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y + 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.8}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 4.0}]} {
        via via1 $x [expr {$y + 0.5}]
    }
    track $net [expr {$y + 0.5}] [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
}

# MOS ROW
# Each item is {model w l gates strips}: gate nets left to right and the nf+1
# source/drain strip nets. Gates reach M2 tracks below the row and strips M2
# tracks above it. The body is VDD or VSS unless named. Returns the row's top.
proc dev::mos_row {kind x0 y0 items {body ""}} {
    variable client
    set pitch_track 0.8
    set gap 1.6

    set gate_nets {}
    set strip_nets {}
    set wmax 0
    foreach item $items {
        lassign $item model w l gates strips
        foreach net $gates { if {$net ni $gate_nets} { lappend gate_nets $net } }
        foreach net $strips { if {$net ni $strip_nets} { lappend strip_nets $net } }
        set wmax [expr {max($wmax, $w)}]
    }

    set gate_y0 [expr {$y0 + 1.5}]
    set diff_lo [expr {$gate_y0 + ([llength $gate_nets] - 1) * $pitch_track + 0.9}]
    set strip_y0 [expr {$diff_lo + $wmax + 0.6}]
    set top [expr {$strip_y0 + ([llength $strip_nets] - 1) * $pitch_track + 0.75}]

    # Offsets follow the kit generator: strip pitch l + 0.38, diffusion centred
    # 0.095 above the cell origin, gate contact 0.14 to 0.30 under the diffusion.
    set x $x0
    set spans {}
    foreach item $items {
        lassign $item model w l gates strips
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set cx [expr {$x + $half}]
        set ycell [expr {$diff_lo - 0.095 + $w / 2.0}]
        place sg13_hv_$model $cx $ycell w $w l $l nf $nf topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0

        set diff_hi [expr {$diff_lo + $w}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            set ty [expr {$strip_y0 + [lsearch $strip_nets [lindex $strips $i]] * $pitch_track}]
            rect metal1 [expr {$sx - 0.13}] [expr {$diff_hi - min(0.3, $w / 2.0)}] [expr {$sx + 0.13}] [expr {$ty + 0.15}]
            via via1 $sx $ty
            dict lappend spans [list [lindex $strips $i] $ty] $sx
        }
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
            set ty [expr {$gate_y0 + [lsearch $gate_nets [lindex $gates $j]] * $pitch_track}]
            rect metal1 [expr {$gx - 0.13}] [expr {$ty - 0.15}] [expr {$gx + 0.13}] [expr {$diff_lo - 0.14}]
            via via1 $gx $ty
            dict lappend spans [list [lindex $gates $j] $ty] $gx
        }
        set x [expr {$cx + $half + $gap}]
    }
    set x1 [expr {$x - $gap}]

    dict for {key xs} $spans {
        lassign $key net ty
        set left [tcl::mathfunc::min {*}$xs]
        track $net $ty [expr {$left - 0.15}] [expr {max([tcl::mathfunc::max {*}$xs], $left + 0.6) + 0.15}]
    }
    if {$body eq ""} {
        set body [dict get {pmos VDD nmos VSS} $kind]
    }
    tie [dict get {pmos n nmos p} $kind] [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] $y0 $body
    if {$kind eq "pmos"} {
        ${client}::nwell_box $body [expr {$x0 - 1.5}] [expr {$y0 - 0.8}] [expr {$x1 + 1.5}] [expr {$top + 0.2}]
    }
    return $top
}
