# ------------------------------------------------------------------------------
# pa_buffer.tcl : Magic layout of the carrier input buffer
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

set cell pa_buffer

# Column pitch, wire width, and the heights of the vdd rail and the mid wire.
# A pitch of 2.1 um lets the n-wells of the two PMOS just merge while
# their n-tap rings keep 0.35 um apart.
set pitch       2.1
set wire        0.23
set vdd_y       9.17
set mid_y       3.26

file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
snap internal

# ==============================================================================
# Devices
# ==============================================================================

# Columns from the left: sleep inverter, the two sleep devices of the NAND2,
# the two carrier devices of the NAND2, and the output inverter.
set sleep_x [expr {-2 * $pitch}]
set nand_x  [expr {-$pitch}]

# NMOS on the vss rail, gate contact on top
set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100}
place XMNI $sleep_x 0.84 {*}$nmos w 0.42
place XMNS $nand_x  1.43 {*}$nmos w 1.6
place XMN1 0        0.98 {*}$nmos w 0.7
place XMN2 $pitch   1.43 {*}$nmos w 1.6

# PMOS under the vdd rail, gate contact below
set pmos {sky130_fd_pr__pfet_01v8_hvt l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100}
place XMPI $sleep_x [expr {$vdd_y - 1.155}] {*}$pmos w 1
place XMPS $nand_x  [expr {$vdd_y - 0.865}] {*}$pmos w 0.42
place XMP1 0        [expr {$vdd_y - 1.405}] {*}$pmos w 1.5

# The output PMOS is two 2 um fingers, its left n-well edge where a single
# finger's would be.
set out_x [expr {$pitch + 0.26}]
lassign [pmos_two_fingers XMP2 $out_x $vdd_y sky130_fd_pr__pfet_01v8_hvt] p_bot p_top pad_bot

# ==============================================================================
# Wiring
# ==============================================================================

# Rails over the guard rings, sources on the left of each column. The carrier
# NMOS alone takes its source from the sleep NMOS, not from vss.
set left  [expr {$sleep_x - 0.765}]
set right [expr {$pitch + 0.765}]
paint_box metal1 $left -0.115 $right 0.115
paint_box metal1 $left [expr {$vdd_y - 0.115}] $right [expr {$vdd_y + 0.115}]
foreach x [list $sleep_x $nand_x 0 $pitch] {
    if {$x != 0} {
        paint_box metal1 [expr {$x - 0.335}] 0.05 [expr {$x - 0.105}] 0.6
    }
    paint_box metal1 [expr {$x - 0.335}] [expr {$vdd_y - 0.6}] [expr {$x - 0.105}] [expr {$vdd_y - 0.05}]
}

# drains on the right of each column
foreach {x nmos_width pmos_width} [list $sleep_x 0.42 1 $nand_x 1.6 0.42 0 0.7 1.5] {
    paint_box metal1 [expr {$x + 0.105}] 0.475 [expr {$x + 0.6}] [expr {0.475 + $nmos_width}]
    paint_box metal1 [expr {$x + 0.105}] [expr {$vdd_y - 0.475 - $pmos_width}] [expr {$x + 0.6}] [expr {$vdd_y - 0.475}]
}
paint_box metal1 [expr {$pitch + 0.105}] 0.475 [expr {$pitch + 0.6}] 2.075

# Each inverter's drains are joined by a bar clear of the gate contacts. The
# sleep devices' drains stay apart, since one is mid and the other the tail.
foreach x [list $sleep_x 0] {
    paint_box metal1 [expr {$x + 0.37}] 0.475 [expr {$x + 0.6}] [expr {$vdd_y - 0.475}]
}

# output PMOS drain (out) down to the NMOS drain on metal2
set out_wire_x [expr {$out_x + 0.01}]
paint_box metal2 [expr {$out_wire_x - 0.16}] 1.14 [expr {$out_wire_x + 0.16}] [expr {$p_top - 0.23}]
via1_at $out_wire_x 1.3

# gates: sleep, sleep_b, in, and mid
paint_box metal1 [expr {$sleep_x - 0.115}] 1.12 [expr {$sleep_x + 0.115}] 7.3
paint_box metal1 [expr {$nand_x - 0.115}] 2.3 [expr {$nand_x + 0.115}] 7.9
paint_box metal1 -0.115 1.4 0.115 6.9
paint_box metal1 [expr {$pitch - 0.115}] 2.3 [expr {$pitch + 0.115}] [expr {$pad_bot + 0.115}]

# sleep_b: inverter drains to the sleep devices' gates
paint_box metal1 [expr {$sleep_x + 0.37}] $mid_y [expr {$nand_x + 0.115}] [expr {$mid_y + $wire}]

# tail: sleep NMOS drain to the carrier NMOS source
paint_box metal1 [expr {$nand_x + 0.37}] 0.7 -0.105 [expr {0.7 + $wire}]

# mid: NAND2 drains to the output gates, the sleep PMOS on metal2 over the
# in wire
paint_box metal1 0.37 $mid_y [expr {$pitch + 0.115}] [expr {$mid_y + $wire}]
set hop_y 8.485
foreach x [list [expr {$nand_x + 0.35}] 0.485] {
    paint_box metal1 [expr {$x - 0.16}] [expr {$hop_y - 0.16}] [expr {$x + 0.16}] [expr {$hop_y + 0.16}]
    paint_box via1   [expr {$x - 0.13}] [expr {$hop_y - 0.13}] [expr {$x + 0.13}] [expr {$hop_y + 0.13}]
}
paint_box metal2 [expr {$nand_x + 0.19}] [expr {$hop_y - 0.16}] 0.645 [expr {$hop_y + 0.16}]

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

port_label in    metal1 -0.115 3.8 0.115 4.03
port_label sleep metal1 [expr {$sleep_x - 0.115}] 3.94 [expr {$sleep_x + 0.115}] 4.17
port_label out   metal2 [expr {$out_wire_x - 0.16}] 4.2 [expr {$out_wire_x + 0.16}] 4.8
port_label vdd   metal1 0.9 [expr {$vdd_y - 0.115}] 1.13 [expr {$vdd_y + 0.115}]
port_label vss   metal1 0.9 -0.115 1.13 0.115

writeall force
gds write $cell.gds
quit -noprompt
