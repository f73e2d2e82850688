# ------------------------------------------------------------------------------
# pa_switch.tcl : Magic layout of the class-E switch and snubber
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

set cell pa_switch

# switch guard ring corner, snubber device corners
set switch_y    1.2
set switch_w    21.09
set finger      11
set switch_h    [expr {$finger + 1.93}]
set pitch       0.79
set fingers     25
set damper_x    11.85
set damper_y    [expr {$switch_y + $switch_h + 1.2}]
set resistor_x  6.37

# The two MIMs share one footprint, centred at stack_x stack_y. XCS2 is
# mirrored so that its bottom-plate pickup faces the switch, where the drain
# band lands on it. XCS1 is turned so that its pickup faces north, where sn1
# runs over to the resistor. XCS2's pickup stands 0.6 um east of the vss
# spine, with its lower end on the bottom edge of the block.
set stack_x     40.97
set stack_y     15.405

# The via1 on a 0.23 um column is wider than the column, so metal1 is
# widened around it to keep the overlap on every side.
set column_metal 0.29

# Source and drain columns of a generated MOS, counted from the left
proc column_x {origin index} {
    return [expr {$origin + 0.67 + $index * $::pitch}]
}

file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
snap internal

# ==============================================================================
# Devices
# ==============================================================================

# Gate contacted at both ends of the 25 fingers, guard ring on metal1 below
place XMSW [expr {$switch_w / 2}] [expr {$switch_y + $switch_h / 2}] \
    sky130_fd_pr__nfet_g5v0d10v5 w $finger l 0.5 nf $fingers guard 1 topc 1 botc 1 viagb 100

# XCS1's pickup is set 0.2 um further out than the generator's 1.2 um, so that
# its metal4 (sn1) clears XCS2's cap2m by 1.36 um. Magic's cap2m.11 asks for
# 1.34 um from cap2m to any metal4 that is not its bottom plate.
place -turn 270 XCS1 $stack_x $stack_y sky130_fd_pr__cap_mim_m3_1 w 30 l 30 end_spacing 1.4
place -turn sideways XCS2 $stack_x $stack_y sky130_fd_pr__cap_mim_m3_2 w 30 l 30

# snubber resistor and NMOS above the switch, guard rings on metal1 facing
place XRS [expr {$resistor_x + 1.99}] [expr {$damper_y + 4.045}] \
    sky130_fd_pr__res_high_po_2p85 w 2.85 l 2.8 guard 1 viagr 100
place XMD [expr {$damper_x + 4.62}] [expr {$damper_y + 5.81}] \
    sky130_fd_pr__nfet_g5v0d10v5 w 10 l 0.5 nf 10 guard 1 topc 1 botc 0 viagl 100 viagr 100

# ==============================================================================
# Switch wiring
# ==============================================================================

# The source and drain straps sit at opposite ends of the fingers, each
# 2 um tall. Straps over half the fingers would add about 10 fF from drain to
# vss, for 0.25 ohm less metal in the columns.
set source_top   [expr {$switch_y + 2.6}]
set drain_top    [expr {$switch_y + $finger + 0.965}]
set drain_bottom [expr {$drain_top - 1.965}]

# gate: bars over the pads at both ends, joined by a spine on the left
set gate_left  -1.3
set gate_right -0.3
set gate_end   [expr {$switch_w - 0.815}]
set gate_top   [expr {$switch_y + $switch_h - 0.23}]
paint_box metal1 $gate_left [expr {$switch_y + 0.35}] $gate_end [expr {$switch_y + 0.805}]
paint_box metal1 $gate_left [expr {$gate_top - 0.575}] $gate_end $gate_top
paint_box metal1 $gate_left [expr {$switch_y + 0.35}] $gate_right $gate_top

# vss: strap under the switch, source strap over the lower ends of the
# fingers, spine up the right side to the snubber
set spine_left  [expr {$switch_w - 0.12}]
set spine_right [expr {$switch_w + 1.08}]
paint_box metal1 $gate_left 0 $spine_right [expr {$switch_y + 0.115}]
paint_box via1   [expr {$gate_left + 0.1}] 0.1 [expr {$spine_right - 0.1}] [expr {$switch_y - 0.2}]
paint_box metal2 $gate_left 0 $spine_right [expr {$switch_y - 0.1}]
paint_box metal2 0.5 0 $spine_right $source_top
paint_box metal2 $spine_left 0 $spine_right [expr {$damper_y + 10.5}]

# drain: strap over the upper ends, stacked up to a metal4 band that runs
# east onto XCS2's bottom-plate pickup, 2 um clear of its cap2m
set drain_left  1.3
set drain_right [expr {[column_x 0 $fingers] + 0.16}]
set drain_east  [expr {$stack_x - 17.0}]
paint_box metal2 $drain_left $drain_bottom $drain_right $drain_top
paint_box metal3 $drain_left $drain_bottom $drain_right $drain_top
paint_box via2   [expr {$drain_left + 0.2}] [expr {$drain_bottom + 0.2}] [expr {$drain_right - 0.2}] [expr {$drain_top - 0.2}]
paint_box via3   [expr {$drain_left + 0.2}] [expr {$drain_bottom + 0.2}] [expr {$drain_right - 0.2}] [expr {$drain_top - 0.2}]
paint_box metal4 $drain_left $drain_bottom $drain_east $drain_top

# source columns to the vss strap, drain columns to the drain strap
for {set index 0} {$index <= $fingers} {incr index} {
    set x [column_x 0 $index]
    if {$index % 2 == 0} {
        column_via $x [expr {$switch_y + 1.0}] [expr {$source_top - 0.15}] $column_metal
    } else {
        column_via $x [expr {$drain_bottom + 0.15}] [expr {$drain_top - 0.05}] $column_metal
    }
}

# ==============================================================================
# Snubber wiring
# ==============================================================================

# guard rings of the resistor and the NMOS joined, NMOS ring to the spine
set bridge_y [expr {$damper_y + 3.0}]
paint_box metal1 [expr {$resistor_x + 3.865}] $bridge_y [expr {$damper_x + 0.115}] [expr {$bridge_y + 1.0}]
paint_box via1 [expr {$damper_x + 9.11}] [expr {$damper_y + 0.3}] [expr {$damper_x + 9.37}] [expr {$damper_y + 10.3}]

# sn2: NMOS drain columns, lower ends, to the lower resistor end
set sn2_bottom [expr {$damper_y + 0.8}]
set sn2_top    [expr {$damper_y + 2.6}]
paint_box metal2 [expr {$resistor_x + 0.6}] $sn2_bottom [column_x $damper_x 9.2] $sn2_top
paint_box via1 [expr {$resistor_x + 0.7}] $sn2_bottom [expr {$resistor_x + 3.28}] [expr {$damper_y + 2.5}]

# vss: NMOS source columns, upper ends, to the spine
set damper_vss_bottom [expr {$damper_y + 8.7}]
set damper_vss_top    [expr {$damper_y + 10.5}]
paint_box metal2 [column_x $damper_x -0.2] $damper_vss_bottom $spine_right $damper_vss_top

for {set index 0} {$index <= 10} {incr index} {
    set x [column_x $damper_x $index]
    if {$index % 2 == 0} {
        column_via $x [expr {$damper_vss_bottom + 0.1}] [expr {$damper_vss_top - 0.15}] $column_metal
    } else {
        column_via $x [expr {$sn2_bottom + 0.1}] [expr {$sn2_top - 0.1}] $column_metal
    }
}

# sn1: upper resistor end up to metal4, then north and east along XCS1's
# pickup. A via4 takes it up to XCS2's top plate.
set sn1_bottom [expr {$stack_y + 16.36}]
set sn1_top    [expr {$sn1_bottom + 1.2}]
set sn1_left   [expr {$resistor_x + 0.6}]
set sn1_via    [expr {$stack_x - 13.0}]
set sn1_pad    [list [expr {$resistor_x + 0.6}] [expr {$damper_y + 5.45}] [expr {$resistor_x + 3.38}] [expr {$damper_y + 7.43}]]
set sn1_cut    [list [expr {$resistor_x + 0.7}] [expr {$damper_y + 5.55}] [expr {$resistor_x + 3.28}] [expr {$damper_y + 7.33}]]
paint_box metal2 {*}$sn1_pad
paint_box metal3 {*}$sn1_pad
paint_box via1   {*}$sn1_cut
paint_box via2   {*}$sn1_cut
paint_box via3   {*}$sn1_cut
paint_box metal4 $sn1_left [lindex $sn1_pad 1] [expr {$sn1_left + 1.2}] $sn1_top
paint_box metal4 $sn1_left $sn1_bottom [expr {$sn1_via + 0.8}] $sn1_top
paint_box via4   [expr {$sn1_via - 0.59}] [expr {$sn1_bottom + 0.01}] [expr {$sn1_via + 0.59}] [expr {$sn1_top - 0.01}]
paint_box metal5 [expr {$sn1_via - 1.0}] [expr {$stack_y + 13.0}] [expr {$sn1_via + 1.0}] [expr {$sn1_top + 0.15}]

# damp: bar over the NMOS gate pads
set damp_bottom [expr {$damper_y + 10.815}]
set damp_top    [expr {$damper_y + 11.3}]
paint_box metal1 [expr {$damper_x + 0.835}] $damp_bottom [expr {$damper_x + 8.405}] $damp_top

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

set label_x [expr {$switch_w / 2 - 0.5}]
port_label drain metal4 $label_x [expr {$drain_bottom + 0.5}] [expr {$label_x + 1.0}] [expr {$drain_bottom + 1.5}]
port_label gate  metal1 $gate_left [expr {$switch_y + 5.5}] $gate_right [expr {$switch_y + 6.5}]
port_label damp  metal1 [expr {$damper_x + 3.92}] $damp_bottom [expr {$damper_x + 4.42}] $damp_top
port_label vss   metal2 $label_x 0.1 [expr {$label_x + 1.0}] [expr {$switch_y - 0.2}]

writeall force
gds write $cell.gds
quit -noprompt
