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

# NMOS on the vss rail, gate contact on top
set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100}
place XMN1 0      0.93 {*}$nmos w 0.6
place XMN2 $pitch 1.43 {*}$nmos w 1.6

# PMOS under the vdd rail, gate contact below
set pmos {sky130_fd_pr__pfet_01v8_hvt l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100}
place XMP1 0      [expr {$vdd_y - 1.405}] {*}$pmos w 1.5
place XMP2 $pitch [expr {$vdd_y - 2.655}] {*}$pmos w 4

# ==============================================================================
# Wiring
# ==============================================================================

# rails over the guard rings, sources on the left of each column
set right [expr {$pitch + 0.765}]
paint_box metal1 -0.765 -0.115 $right 0.115
paint_box metal1 -0.765 [expr {$vdd_y - 0.115}] $right [expr {$vdd_y + 0.115}]
foreach x [list 0 $pitch] {
    paint_box metal1 [expr {$x - 0.335}] 0.05 [expr {$x - 0.105}] 0.6
    paint_box metal1 [expr {$x - 0.335}] [expr {$vdd_y - 0.6}] [expr {$x - 0.105}] [expr {$vdd_y - 0.05}]
}

# drains on the right of each column, joined by a bar clear of the gate contacts
foreach {x n_top p_bottom} [list 0 1.075 7.195 $pitch 2.075 4.695] {
    paint_box metal1 [expr {$x + 0.105}] 0.475 [expr {$x + 0.6}] $n_top
    paint_box metal1 [expr {$x + 0.105}] $p_bottom [expr {$x + 0.6}] [expr {$vdd_y - 0.475}]
    paint_box metal1 [expr {$x + 0.37}] 0.475 [expr {$x + 0.6}] [expr {$vdd_y - 0.475}]
}

# in: first inverter gates
paint_box metal1 -0.115 1.3 0.115 6.9

# mid: first drains to the output gates
paint_box metal1 [expr {$pitch - 0.115}] 2.3 [expr {$pitch + 0.115}] 4.4
paint_box metal1 0.37 $mid_y [expr {$pitch + 0.115}] [expr {$mid_y + $wire}]

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

port_label in  metal1 -0.115 3.8 0.115 4.03
port_label out metal1 [expr {$pitch + 0.37}] $mid_y [expr {$pitch + 0.6}] [expr {$mid_y + $wire}]
port_label vdd metal1 0.9 [expr {$vdd_y - 0.115}] 1.13 [expr {$vdd_y + 0.115}]
port_label vss metal1 0.9 -0.115 1.13 0.115

writeall force
gds write $cell.gds
quit -noprompt
