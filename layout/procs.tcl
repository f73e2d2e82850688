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
