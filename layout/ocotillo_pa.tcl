# ------------------------------------------------------------------------------
# ocotillo_pa.tcl : Magic layout of the assembled PA macro
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

set cell ocotillo_pa

# Origins of the five blocks, each as drawn by its own script. The driver
# sits left of the switch, so that the gate net crosses a 1 um gap. The trim
# bank sits under the switch, with its drain bar below the bottom end of the
# switch's drain pickup on metal5.
array set origin {
    pa_switch  {0      0}
    pa_driver  {-74.19 0}
    pa_trim    {1.4    -8.2}
    pa_clamp   {-24.0  -8.0}
    pa_buffer  {-44.825 -12.65}
}

# pin edge, and the rows of the trim inputs (pin, row height, bit)
set left      -76.74
set trim_rows {trim0 -23.2 0  trim1 -24.0 1  trim2 -24.8 2}

# Point of a block, from its own coordinates to the macro's
proc at {block x y} {
    global origin
    lassign $origin($block) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# ==============================================================================
# Wiring helpers
# ==============================================================================

# metal1 up to metal3
proc stack_at {x y} {
    via1_at $x $y
    via2_at $x $y
}

# Wire through the listed points, each leg horizontal or vertical
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                         [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc path3 {args} { path metal3 0.3 {*}$args }

file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
snap internal

# ==============================================================================
# Blocks
# ==============================================================================

foreach block {pa_switch pa_driver pa_trim pa_clamp pa_buffer} {
    lassign $origin($block) x y
    box values 0 0 0 0
    getcell $block child 0 0 parent ${x}um ${y}um
}

# ==============================================================================
# Drain
# ==============================================================================

# One metal5 strap, 2.6 um wide, from the trim bar up to the switch pickup,
# its right edge 1.68 um from the snubber's metal5 plate. No other wire comes
# within 1.7 um of it, because every fF here adds to the class-E shunt
# capacitance.
paint_box metal5 21.77 -4.5 24.37 0.6

# ==============================================================================
# Switch gate
# ==============================================================================

# metal2 from the driver's output strap over the switch's gate spine
paint_box metal2 -4.3 3.12 -0.3 12.7
paint_box via1   -1.15 3.3 -0.45 12.5

# clamp, on metal3 under the driver
lassign [at pa_clamp 3.5 2.715] clamp_x clamp_y
via2_at -3.3 3.6
stack_at $clamp_x $clamp_y
path3 -3.3 3.6 -3.3 -1.35 $clamp_x -1.35 $clamp_x $clamp_y

# ==============================================================================
# Snubber gate (damp)
# ==============================================================================

# Over the top of the driver on metal3, clear of the drain and of the
# snubber's own metal3.
lassign [at pa_driver 1.0 20.0] damp_x damp_y
lassign [at pa_switch 16.47 26.3875] snub_x snub_y
via2_at $damp_x $damp_y
stack_at $snub_x $snub_y
path3 $damp_x $damp_y $damp_x $snub_y $snub_x $snub_y

# ==============================================================================
# Carrier
# ==============================================================================

# buffer output up to the driver's input track
lassign [at pa_buffer 2.37 5.6] out_x out_y
lassign [at pa_driver 31.735 12.2] - in_y
via2_at $out_x $out_y
via2_at $out_x $in_y
path3 $out_x $out_y $out_x $in_y

# ==============================================================================
# Inputs from the pin edge
# ==============================================================================

# rf_in to the buffer input
lassign [at pa_buffer 0.0 5.15] x rf_y
stack_at $x $rf_y
path3 $left $rf_y $x $rf_y

# en to the driver
lassign [at pa_driver 41.94 16.115] x en_y
stack_at $x $en_y
path3 $left $en_y $x $en_y

# sleep to the driver, then down to the clamp, and back under the carrier
# riser to the buffer
lassign [at pa_driver 39.84 14.115] x sleep_y
lassign [at pa_clamp 4.59 -0.6] clamp_x clamp_y
lassign [at pa_buffer -4.2 4.05] buffer_x buffer_y
stack_at $x $sleep_y
stack_at $clamp_x $clamp_y
stack_at $buffer_x $buffer_y
path3 $left $sleep_y $x $sleep_y $x $clamp_y $clamp_x $clamp_y
path3 $x $clamp_y $buffer_x $buffer_y

# trim bits, one row each to the input of its bit buffer, 4.2 um apart
foreach {pin y bit} $trim_rows {
    lassign [at pa_trim [expr {-17.5 + 4.2 * $bit}] 0] x -
    stack_at $x $y
    path3 $left $y $x $y
}

# ==============================================================================
# vss
# ==============================================================================

# Strap between the switch and the trim bank, on the switch's source strap.
# It ends 1.77 um short of the drain strap.
paint_box metal1 -3.3 -1.5 20.0 0.2
paint_box metal2 -1.3 -1.5 20.0 0.5
paint_box via1   -1.1 -1.3 19.8 -0.3

# down the gap past the driver's rail to the trim bank's strap
paint_box metal1 -3.3 -12.2 -1.0 1.315

# bus under the buffer and the clamp, on their own rails
paint_box metal1 -49.5 -13.1 -2.6 -12.4

# ==============================================================================
# Supplies
# ==============================================================================

# vdd_buf, the buffer rail out to the pin edge
lassign [at pa_buffer -4.965 9.17] x buf_y
paint_box metal1 $left [expr {$buf_y - 0.3}] [expr {$x - 0.5}] [expr {$buf_y + 0.3}]
paint_box metal1 [expr {$x - 0.5}] [expr {$buf_y - 0.115}] $x [expr {$buf_y + 0.115}]

# vdd_drv, the driver's top rail and the trim bank's buffer rail, joined by
# a metal2 bus along the pin edge
lassign [at pa_driver 0.0 26.4] driver_x top
lassign [at pa_trim -18.265 -12.335] trim_x trim_y
set bus_x1 [expr {$left + 0.5}]
set bus_x2 [expr {$left + 1.7}]
paint_box metal1 $left [expr {$top - 1.0}] [expr {$bus_x2 + 0.3}] $top
paint_box metal1 $left [expr {$top - 0.515}] $driver_x $top
paint_box metal2 $bus_x1 [expr {$trim_y - 0.6}] $bus_x2 $top
paint_box via1 [expr {$bus_x1 + 0.1}] [expr {$top - 0.9}] [expr {$bus_x2 - 0.1}] [expr {$top - 0.1}]
paint_box metal1 $left [expr {$trim_y - 0.6}] -18.0 [expr {$trim_y + 0.1}]
paint_box metal1 -18.0 [expr {$trim_y - 0.115}] $trim_x [expr {$trim_y + 0.115}]
paint_box via1 [expr {$bus_x1 + 0.1}] [expr {$trim_y - 0.5}] [expr {$bus_x2 - 0.1}] $trim_y

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

# The drain and vss pins lie between the switch and the trim bank and are
# met from above, so that the drain stays short.
set pin_right [expr {$left + 0.3}]
port_label rf_in metal3 $left [expr {$rf_y - 0.15}] $pin_right [expr {$rf_y + 0.15}]
port_label en    metal3 $left [expr {$en_y - 0.15}] $pin_right [expr {$en_y + 0.15}]
port_label sleep metal3 $left [expr {$sleep_y - 0.15}] $pin_right [expr {$sleep_y + 0.15}]
foreach {pin y bit} $trim_rows {
    port_label $pin metal3 $left [expr {$y - 0.15}] $pin_right [expr {$y + 0.15}]
}
port_label drain   metal5 22.5 -1.5 23.5 -0.5
port_label vdd_buf metal1 $left [expr {$buf_y - 0.3}] $pin_right [expr {$buf_y + 0.3}]
port_label vdd_drv metal1 $left [expr {$top - 0.5}] $pin_right $top
port_label vss     metal2 9.0 -1.5 10.0 -0.5

# Only the macro is written, because the blocks' views belong to their own
# scripts and are left as those built them.
writeall force $cell
gds write $cell.gds
quit -noprompt
