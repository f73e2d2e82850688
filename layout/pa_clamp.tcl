# ------------------------------------------------------------------------------
# pa_clamp.tcl : Magic layout of the switch gate clamp
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

set cell pa_clamp

# resistor at the origin, clamp device to its right, bottom guard rings aligned
set clamp_x     4.59
set clamp_y    -3.035
set wire        0.23

file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
snap internal

# ==============================================================================
# Devices
# ==============================================================================

# Seven segments of 8.2 um extract as one body of l = 54.0 um, the bends
# counting short.
place XRPD 0 0 sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 8.2 nx 7 snake 1 guard 1 viagb 100

# gate contact on top only, left column is the drain
place XMCL $clamp_x $clamp_y sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100

# ==============================================================================
# Wiring
# ==============================================================================

# metal1 on the resistor ends
foreach {x1 y1 x2 y2} {2.315 1.94 2.665 4.10  -2.665 -4.10 -2.315 -1.94} {
    paint_box viali  [expr {$x1 + 0.08}] [expr {$y1 + 0.085}] [expr {$x2 - 0.08}] [expr {$y2 - 0.085}]
    paint_box metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.025}] [expr {$x2 - 0.05}] [expr {$y2 - 0.025}]
}

# vss rail over both guard rings, clamp source, resistor end
paint_box metal1 -3.205 -4.78 [expr {$clamp_x + 0.765}] -4.55
paint_box metal1 [expr {$clamp_x + 0.105}] -4.6 [expr {$clamp_x + 0.335}] [expr {$clamp_y - 1.0}]
paint_box metal1 -2.615 -4.6 -2.365 -4.0

# gate: clamp drain up and across to the resistor's upper end
set drain_left [expr {$clamp_x - 0.6}]
paint_box metal1 $drain_left [expr {$clamp_y - 1.155}] [expr {$clamp_x - 0.105}] [expr {$clamp_y + 0.845}]
paint_box metal1 $drain_left [expr {$clamp_y - 1.155}] [expr {$drain_left + $wire}] 2.83
paint_box metal1 2.365 2.6 [expr {$drain_left + $wire}] 2.83

# sleep: up from the gate contact
set sleep_left [expr {$clamp_x - $wire / 2}]
paint_box metal1 $sleep_left [expr {$clamp_y + 1.1}] [expr {$sleep_left + $wire}] 0.0

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

port_label gate  metal1 3.4 2.6 3.63 2.83
port_label sleep metal1 $sleep_left -0.23 [expr {$sleep_left + $wire}] 0.0
port_label vss   metal1 0.0 -4.78 0.23 -4.55

writeall force
gds write $cell.gds
quit -noprompt
