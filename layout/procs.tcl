# ------------------------------------------------------------------------------
# procs.tcl : drawing procs shared by the layout scripts
# ------------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places a generated device centred on x, with the centre of its FIXED_BBOX at
# y, or its bottom or top edge there with -edge, and returns that box in um.
# -turn mirrors it left to right (sideways) or turns it clockwise by degrees.
# The generator puts the box corner, not the origin, at the cursor, and boxes
# come back in internal units of 5 nm.
proc place {args} {
    set turn 0
    set edge centre
    while {[string match -* [lindex $args 0]]} {
        set args [lassign $args option value]
        switch -- $option {
            -turn   { set turn $value }
            -edge   { set edge $value }
            default { error "place: unknown option $option" }
        }
    }
    set args [lassign $args name x y device]

    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn eq "sideways"} {
        sideways
    } elseif {$turn != 0} {
        clockwise $turn
    }

    lassign [instance list abutment $name] x1 y1 x2 y2
    switch -- $edge {
        centre  { set anchor [expr {($y1 + $y2) / 2.0}] }
        bottom  { set anchor $y1 }
        top     { set anchor $y2 }
        default { error "place: unknown edge $edge" }
    }
    move e [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]i
    move n [expr {round($y * 200 - $anchor)}]i
    select clear

    lassign [instance list abutment $name] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Via centred at x y (um), each metal padded to the via's enclosure
proc via_at {via x y size pad below above} {
    foreach {layer half} [list $below $pad $above $pad $via [expr {$size / 2.0}]] {
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc via1_at {x y} { via_at via1 $x $y 0.26 0.16  metal1 metal2 }
proc via2_at {x y} { via_at via2 $x $y 0.28 0.185 metal2 metal3 }
proc via4_at {x y} { via_at via4 $x $y 1.2  0.6   metal4 metal5 }

# via1 down a source or drain column of a multi-finger device
proc column_via {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    paint_box metal1 [expr {$x - $half}] [expr {$y1 - 0.03}] [expr {$x + $half}] [expr {$y2 + 0.03}]
    paint_box via1   [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Two-finger PMOS of 2 um fingers under the rail at vdd_y, centred on x. The
# generator gives the first finger its gate pad below and the second above,
# so a metal1 strap runs round the right side from one to the other. The
# left source reaches the rail on metal1 and the right one on metal2, under
# the strap, and the drain strip gets its via1 column. Returns the bottom and
# top of the strips and the height of the bottom gate pad, for the drain's
# metal2 and the gate line.
proc pmos_two_fingers {name x vdd_y device} {
    lassign [place -edge top $name $x $vdd_y $device \
        w 2 l 0.15 nf 2 guard 1 topc 1 botc 1 viagt 100] - y1 - y2
    set strip_bot [expr {$y2 - 2.83}]
    set strip_top [expr {$y2 - 0.83}]
    set pad_bot [expr {$y2 - 3.15}]
    set pad_top [expr {$y2 - 0.51}]
    set strap [expr {$x + 0.965}]

    # gate strap
    paint_box metal1 [expr {$x - 0.385}] [expr {$pad_bot - 0.115}] [expr {$strap + 0.115}] [expr {$pad_bot + 0.115}]
    paint_box metal1 [expr {$strap - 0.115}] [expr {$pad_bot - 0.115}] [expr {$strap + 0.115}] [expr {$pad_top + 0.115}]
    paint_box metal1 [expr {$x + 0.095}] [expr {$pad_top - 0.115}] [expr {$strap + 0.115}] [expr {$pad_top + 0.115}]

    # sources
    paint_box metal1 [expr {$x - 0.595}] $strip_top [expr {$x - 0.365}] [expr {$vdd_y - 0.05}]
    set s2 [expr {$x + 0.48}]
    column_via $s2 [expr {$strip_bot + 0.26}] [expr {$strip_top - 0.26}]
    paint_box metal2 [expr {$s2 - 0.16}] [expr {$strip_bot + 0.23}] [expr {$s2 + 0.16}] [expr {$vdd_y + 0.16}]
    via1_at $s2 $vdd_y

    # drain
    column_via $x [expr {$strip_bot + 0.26}] [expr {$strip_top - 0.26}]
    return [list $strip_bot $strip_top $pad_bot]
}
