namespace eval top {
    variable gap 4.0                ;# core to periphery, holds the supply runs
    variable ring_width 2.0
    variable ring_space 1.2
    variable join_space 2.6         ;# periphery to ring, holds the TAP to INN run
    variable pins                   ;# cell net -> {layer x1 y1 x2 y2}
}

# DRAWING PROCEDURES

source [file join [file dirname [info script]] devices.tcl]
namespace eval top {
    namespace import ::dev::snap ::dev::rect
}

proc top::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Via array with 0.3 um of metal left on each side
proc top::vias {type x1 y1 x2 y2} {
    rect $type [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# Pin boxes of a drawn cell, read from its GDS: each label on a pin layer
# (datatype 25) names the pin shape (datatype 2) under it.
proc top::read_pins {cell} {
    variable pins
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set listing [exec $python - $cell.gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
names = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5"}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25 or info.layer not in names:
        continue
    shapes = db.Region(top.shapes(layout.layer(info.layer, 2)))
    for text in top.shapes(index).each():
        if not text.is_text():
            continue
        spot = db.Region(db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1))
        for shape in shapes.interacting(spot).each():
            box = shape.bbox().to_dtype(layout.dbu)
            print(text.text.string, names[info.layer], box.left, box.bottom, box.right, box.top)
print("bbox", *[f"{v:.3f}" for v in (lambda b: (b.left, b.bottom, b.right, b.top))(top.dbbox())])
}]
    foreach line [split [string trim $listing] "\n"] {
        set fields [split $line]
        dict set pins $cell [lindex $fields 0] [lrange $fields 1 end]
    }
}

proc top::shift_pins {cell dx dy} {
    variable pins
    dict for {net shape} [dict get $pins $cell] {
        if {$net eq "bbox"} {
            lassign $shape x1 y1 x2 y2
        } else {
            lassign $shape layer x1 y1 x2 y2
        }
        set moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        dict set pins $cell $net [expr {$net eq "bbox" ? $moved : [linsert $moved 0 $layer]}]
    }
}

proc top::pin_of {cell net} {
    variable pins
    if {![dict exists $pins $cell $net]} {
        error "$cell has no pin $net"
    }
    return [dict get $pins $cell $net]
}

# A ring segment: Metal3 along x, Metal5 along y, both at the corners with
# Via3 and Via4 through a Metal4 square.
proc top::ring {x1 y1 x2 y2 width} {
    rect metal3 $x1 $y1 $x2 [expr {$y1 + $width}]
    rect metal3 $x1 [expr {$y2 - $width}] $x2 $y2
    rect metal5 $x1 $y1 [expr {$x1 + $width}] $y2
    rect metal5 [expr {$x2 - $width}] $y1 $x2 $y2
    foreach x [list $x1 [expr {$x2 - $width}]] {
        foreach y [list $y1 [expr {$y2 - $width}]] {
            set xe [expr {$x + $width}]
            set ye [expr {$y + $width}]
            rect metal4 $x $y $xe $ye
            vias via3 $x $y $xe $ye
            vias via4 $x $y $xe $ye
        }
    }
}

# Substrate ring: p+ tap under the outer ring with Metal1 all round, joined
# to the ring's Metal3 along the top and bottom. The sides stay on Metal1,
# because the pins leave on Metal4 across them.
proc top::substrate_ring {x1 y1 x2 y2 width} {
    set inset 0.5
    foreach {a1 b1 a2 b2 joined} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] 1 \
            $x1 [expr {$y2 - $width}] $x2 $y2 1 \
            $x1 $y1 [expr {$x1 + $width}] $y2 0 \
            [expr {$x2 - $width}] $y1 $x2 $y2 0] {
        set c1 [expr {$a1 + $inset}]
        set d1 [expr {$b1 + $inset}]
        set c2 [expr {$a2 - $inset}]
        set d2 [expr {$b2 - $inset}]
        rect psd $c1 $d1 $c2 $d2
        rect psc [expr {$c1 + 0.15}] [expr {$d1 + 0.15}] [expr {$c2 - 0.15}] [expr {$d2 - 0.15}]
        rect metal1 $c1 $d1 $c2 $d2
        if {$joined} {
            rect metal2 $c1 $d1 $c2 $d2
            vias via1 $c1 $d1 $c2 $d2
            vias via2 $c1 $d1 $c2 $d2
        }
    }
}

# MACRO
proc top::draw {} {
    variable gap
    variable ring_width
    variable ring_space
    variable join_space

    # The periphery's left-edge pins face the core's right-edge pins at the
    # same heights, so each joins on one straight Metal4 run.
    lassign [pin_of core bbox] cx1 cy1 cx2 cy2
    lassign [pin_of periphery bbox] px1 py1 px2 py2
    set dx [snap [expr {$cx2 + $gap - $px1}]]
    set dy [snap [expr {[lindex [pin_of core VBG_RAW] 2] - [lindex [pin_of periphery VBG_RAW] 2]}]]
    load clovref
    box values 0 0 0 0
    getcell core child 0 0 parent 0 0
    box values 0 0 0 0
    getcell periphery child 0 0 parent ${dx}um ${dy}um
    shift_pins periphery $dx $dy
    lassign [pin_of periphery bbox] px1 py1 px2 py2

    foreach net {VBG_RAW PDN PDN_B PG IBIAS} {
        lassign [pin_of core $net] layer x1 y1 x2 y2
        lassign [pin_of periphery $net] player qx1 qy1 qx2 qy2
        if {abs($y1 - $qy1) > 0.001 || abs($y2 - $qy2) > 0.001} {
            error "pin $net of core ($y1 to $y2) and periphery ($qy1 to $qy2) are not level"
        }
        rect metal4 $cx2 $y1 $px1 $y2
    }

    # PG_OUT joins PG in the gap, as the clovref netlist closes the core loop
    lassign [pin_of core PG_OUT] layer x1 y1 x2 y2
    lassign [pin_of core PG] layer x1 g1 x2 g2
    set xj [expr {$cx2 + 2.0}]
    rect metal4 $cx2 $y1 [expr {$xj + 0.6}] $y2
    rect metal4 $xj $y1 [expr {$xj + 0.6}] $g2

    # Supply runs in the gap, kept 0.5 um off the core's edge
    set sx1 [expr {$cx2 + 0.5}]
    set sx2 [expr {$sx1 + 2.0}]
    set bottom_ring [expr {min($cy1, $py1) - $ring_space - 2 * $ring_width - $ring_space}]
    set top_ring [expr {max($cy2, $py2) + $ring_space + $ring_width}]

    lassign [pin_of core VDD] layer x1 y1 x2 y2
    lassign [pin_of periphery VDD] layer q1 vy1 q2 vy2
    rect metal4 $cx2 $y1 $sx2 $y2
    rect metal4 $sx1 $y1 $sx2 $top_ring
    rect metal4 $sx1 $vy1 $px1 $vy2

    lassign [pin_of core VSS] layer x1 y1 x2 y2
    lassign [pin_of periphery VSS] layer q1 gy1 q2 gy2
    rect metal3 $cx2 $y1 $sx2 $y2
    vias via3 $sx1 $y1 $sx2 $y2
    rect metal4 $sx1 $bottom_ring $sx2 $y2
    rect metal4 $sx1 $gy1 $px1 $gy2

    # TAP joins INN beside the periphery, closing the buffer loop
    set xt [expr {$px2 + 1.0}]
    lassign [pin_of periphery TAP] layer x1 ty1 x2 ty2
    lassign [pin_of periphery INN] layer x1 ny1 x2 ny2
    foreach {y1 y2} [list $ty1 $ty2 $ny1 $ny2] {
        rect metal4 $px2 $y1 [expr {$xt + 0.6}] $y2
        rect via3 [expr {$xt + 0.2}] [expr {$y1 + 0.2}] [expr {$xt + 0.4}] [expr {$y2 - 0.2}]
    }
    rect metal3 $xt $ny1 [expr {$xt + 0.6}] $ty2

    # Rings, VDD inside and VSS outside
    set x1 [expr {min($cx1, $px1) - $ring_space - $ring_width}]
    set y1 [expr {min($cy1, $py1) - $ring_space - $ring_width}]
    set x2 [expr {$px2 + $join_space + $ring_width}]
    set y2 [expr {max($cy2, $py2) + $ring_space + $ring_width}]
    ring $x1 $y1 $x2 $y2 $ring_width
    set step [expr {$ring_width + $ring_space}]
    set ox1 [expr {$x1 - $step}]
    set oy1 [expr {$y1 - $step}]
    set ox2 [expr {$x2 + $step}]
    set oy2 [expr {$y2 + $step}]
    ring $ox1 $oy1 $ox2 $oy2 $ring_width
    substrate_ring $ox1 $oy1 $ox2 $oy2 $ring_width

    # Supply stubs on Metal4: VDD up onto the inner ring, VSS down over it
    # onto the outer ring
    set inner_top [expr {$y2 - $ring_width}]
    foreach x [list $sx1 [expr {$px1 + 2.0}] [expr {$px2 - 4.0}]] {
        rect metal4 $x $vy1 [expr {$x + 2.0}] $y2
        vias via3 $x $inner_top [expr {$x + 2.0}] $y2
    }
    set outer_bottom [expr {$oy1 + $ring_width}]
    foreach x [list $sx1 [expr {$px1 + 2.0}] [expr {$px2 - 4.0}]] {
        rect metal4 $x $oy1 [expr {$x + 2.0}] $gy2
        vias via3 $x $oy1 [expr {$x + 2.0}] $outer_bottom
    }

    # MACRO PINS
    # VDD leaves the inner ring on a Metal4 tab over the outer ring; VSS is
    # the outer ring's bottom edge. EN, RSEL and VREF run out on Metal4 over
    # the rings' Metal5 sides.
    set xv [expr {($cx1 + $cx2) / 2.0}]
    rect metal4 $xv $inner_top [expr {$xv + 2.0}] $oy2
    vias via3 $xv $inner_top [expr {$xv + 2.0}] $y2
    pin VDD metal4 $xv [expr {$oy2 - 1.0}] [expr {$xv + 2.0}] $oy2
    pin VSS metal3 [expr {$xv - 20.0}] $oy1 [expr {$xv + 20.0}] $outer_bottom
    foreach net {EN RSEL VREF} {
        lassign [pin_of periphery $net] layer x1 y1 x2 y2
        rect metal4 $px2 $y1 $ox2 $y2
        pin $net metal4 [expr {$ox2 - 1.0}] $y1 $ox2 $y2
    }
    select top cell
}

# Every routing layer from Metal1 to TopMetal2 is blocked over the whole
# macro, so that a chip router keeps off VBG and the bipolar array. Magic's
# -hide alone blocks only the span of each layer's own shapes, so the
# blockage layers are painted over the whole cell after the GDS is written,
# and reach the LEF alone. Metal under a blockage stays metal.
proc top::block_routing {} {
    load clovref
    select top cell
    foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
        tech unlock $layer
        paint $layer
    }
}

# BUILD
# The two cells are read back unchanged from their own GDS, which carry the
# EXTBlock and nSD shapes that Magic does not write.
file delete clovref.gds clovref.lef
top::read_pins core
top::read_pins periphery
gds readonly true
gds read core.gds
gds read periphery.gds
top::draw
load clovref
gds write clovref.gds
top::block_routing
lef write clovref -hide
quit -noprompt
