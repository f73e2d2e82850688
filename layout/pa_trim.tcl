# ------------------------------------------------------------------------------
# pa_trim.tcl : Magic layout of the drain trim MIM bank
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

set cell pa_trim

# Unit pitch of the array. A slot holds a MIM and, for a used unit, its
# switch to the right. All MIMs keep one pitch, so every used MIM has the
# same neighbours. The switch sits low in its slot, so that its guard ring
# lands on the row rail.
set pitch_x     11.0
set pitch_y     9.0
set switch_dx   6.0
set switch_dy  -0.625

# Bit buffers: column pitch, rail height, bottom left column and rail
set buf_pitch   2.1
set vdd_y       9.6
set mid_y       5.5
set buf_x      -17.5
set buf_y      -21.935

# Gate trunks on metal3 left of the array, 1.34 um clear of every MIM
set trunk_x     {g0 -3.65 g1 -4.35 g2 -5.05}
set strap_x1   -5.4
set strap_x2   -2.6

# Array map, top row first. B0..B2 are bit units, D a dummy.
set array_map {
    {D D  D  D  D}
    {D B2 B1 B2 D}
    {D D  B0 D  D}
    {D B2 B1 B2 D}
    {D D  D  D  D}
}

file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
snap internal

# ==============================================================================
# MIM array and unit switches
# ==============================================================================

# Offsets from a MIM centre: the bottom plate via2 sits on the plate's
# contact side, 0.3 um clear of capm.
set plate_via_dx  2.44
set rail_dy      -3.935

set count {B0 0 B1 0 B2 0}
set dummy 0
set units {}
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set role [lindex $array_map $row $col]
        set x [expr {$col * $pitch_x}]
        set y [expr {-$row * $pitch_y}]

        if {$role eq "D"} {
            place XCD$dummy $x $y sky130_fd_pr__cap_mim_m3_1 w 4 l 4
            incr dummy

            # Both plates go to vss. The extracted capacitor is then shorted,
            # so LVS drops it and the schematic holds no dummies.
            paint_box metal4 [expr {$x + 1.5}] [expr {$y - 0.6}] [expr {$x + 3.4}] [expr {$y + 0.6}]
            via2_at [expr {$x + $plate_via_dx}] $y
            paint_box metal2 [expr {$x + 2.3}] [expr {$y + $rail_dy}] [expr {$x + 2.58}] $y
            via1_at [expr {$x + $plate_via_dx}] [expr {$y + $rail_dy}]
            continue
        }

        set bit [string index $role 1]
        set index [dict get $count $role]
        dict incr count $role
        set name "$bit$index"
        lappend units $name $bit $x $y

        place XC$name $x $y sky130_fd_pr__cap_mim_m3_1 w 4 l 4
        place XM$name [expr {$x + $switch_dx}] [expr {$y + $switch_dy}] sky130_fd_pr__nfet_g5v0d10v5 \
            w 5 l 0.5 nf 4 guard 1 topc 1 botc 0 viagb 100
    }
}

# ==============================================================================
# Unit wiring
# ==============================================================================

# Gate tracks above each switch row: g1 or g0 low, g2 high
set track_dy {g0 3.75 g1 3.75 g2 4.35}

foreach {name bit x y} $units {
    set sx [expr {$x + $switch_dx}]

    # sources down to the guard ring, which the row rail covers
    foreach dx {-1.58 0 1.58} {
        paint_box metal1 [expr {$sx + $dx - 0.115}] [expr {$y - 3.9}] [expr {$sx + $dx + 0.115}] [expr {$y - 3.2}]
    }

    # drains to the bottom plate on metal2
    foreach dx {-0.79 0.79} {
        via1_at [expr {$sx + $dx}] $y
    }
    paint_box metal2 [expr {$x + 2.3}] [expr {$y - 0.15}] [expr {$sx + 0.92}] [expr {$y + 0.15}]
    via2_at [expr {$x + $plate_via_dx}] $y

    # gate pads joined, then up to the bit's track
    set track_y [expr {$y + [dict get $track_dy g$bit]}]
    paint_box metal1 [expr {$sx - 1.415}] [expr {$y + 1.88}] [expr {$sx + 1.415}] [expr {$y + 2.11}]
    paint_box metal1 [expr {$sx - 0.13}] [expr {$y + 1.88}] [expr {$sx + 0.13}] [expr {$track_y + 0.13}]
    via1_at $sx $track_y
}

# tracks from the trunks to the last switch of each bit in the row
foreach {row bit last_col} {1 1 2  1 2 3  2 0 2  3 1 2  3 2 3} {
    set y [expr {-$row * $pitch_y + [dict get $track_dy g$bit]}]
    set x1 [expr {[dict get $trunk_x g$bit] - 0.15}]
    set x2 [expr {$last_col * $pitch_x + $switch_dx + 0.13}]
    paint_box metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via2_at [dict get $trunk_x g$bit] $y
}

# ==============================================================================
# Drain straps on metal5
# ==============================================================================

# Magic refuses via4 over the MIM contact, so each used top plate is
# carried up past the capm edge on metal4 and meets its via4 there.
set via4_dy 2.8
foreach {name bit x y} $units {
    paint_box metal4 [expr {$x - 0.6}] [expr {$y + 1.5}] [expr {$x + 0.6}] [expr {$y + $via4_dy + 0.6}]
    via4_at $x [expr {$y + $via4_dy}]
}

# Rows 1 and 3 on straps, the middle column up to the port bar. Every
# strap adds fringe capacitance to the drain, so there are no others.
foreach row {1 3} {
    set y [expr {-$row * $pitch_y + $via4_dy}]
    paint_box metal5 [expr {$pitch_x - 0.8}] [expr {$y - 0.8}] [expr {3 * $pitch_x + 0.8}] [expr {$y + 0.8}]
}
set x [expr {2 * $pitch_x}]
paint_box metal5 [expr {$x - 0.8}] [expr {-3 * $pitch_y + $via4_dy - 0.8}] [expr {$x + 0.8}] 6.2
paint_box metal5 [expr {$x - 5.0}] 3.2 [expr {$x + 5.0}] 6.2

# ==============================================================================
# vss rails and strap
# ==============================================================================

set right_x [expr {4 * $pitch_x + 3.0}]
for {set row 0} {$row < 5} {incr row} {
    set y [expr {-$row * $pitch_y + $rail_dy}]
    paint_box metal1 $strap_x1 [expr {$y - 0.115}] $right_x [expr {$y + 0.115}]
}
paint_box metal1 $strap_x1 [expr {-4 * $pitch_y + $rail_dy - 0.115}] $strap_x2 [expr {$rail_dy + 0.115}]

# ==============================================================================
# Bit buffers
# ==============================================================================

set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100}
set pmos {sky130_fd_pr__pfet_01v8_hvt l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100}

# NMOS centre above the rail and PMOS centre below vdd, by width
set n_centre {0.42 0.84 4 2.63}
set p_centre {1 1.155 2 1.655}

foreach bit {0 1 2} {
    set x0 [expr {$buf_x + 2 * $bit * $buf_pitch}]
    set x1 [expr {$x0 + $buf_pitch}]
    set top [expr {$buf_y + $vdd_y}]

    place XMNB$bit $x0 [expr {$buf_y + [dict get $n_centre 0.42]}] {*}$nmos w 0.42
    place XMNG$bit $x1 [expr {$buf_y + [dict get $n_centre 4]}]    {*}$nmos w 4
    place XMPB$bit $x0 [expr {$top - [dict get $p_centre 1]}]      {*}$pmos w 1
    place XMPG$bit $x1 [expr {$top - [dict get $p_centre 2]}]      {*}$pmos w 2

    # sources to the rails, on the left of each column
    foreach x [list $x0 $x1] {
        paint_box metal1 [expr {$x - 0.335}] [expr {$buf_y + 0.05}] [expr {$x - 0.105}] [expr {$buf_y + 0.6}]
        paint_box metal1 [expr {$x - 0.335}] [expr {$top - 0.6}] [expr {$x - 0.105}] [expr {$top - 0.05}]
    }

    # drains on the right of each column, joined by a bar
    foreach {x wn wp} [list $x0 0.42 1 $x1 4 2] {
        paint_box metal1 [expr {$x + 0.105}] [expr {$buf_y + 0.475}] [expr {$x + 0.6}] [expr {$buf_y + 0.475 + $wn}]
        paint_box metal1 [expr {$x + 0.105}] [expr {$top - 0.475 - $wp}] [expr {$x + 0.6}] [expr {$top - 0.475}]
        paint_box metal1 [expr {$x + 0.37}] [expr {$buf_y + 0.475}] [expr {$x + 0.6}] [expr {$top - 0.475}]
    }

    # trim input on the first gates, first drains to the second gates
    paint_box metal1 [expr {$x0 - 0.115}] [expr {$buf_y + 1.055}] [expr {$x0 + 0.115}] [expr {$top - 1.68}]
    paint_box metal1 [expr {$x1 - 0.115}] [expr {$buf_y + 4.635}] [expr {$x1 + 0.115}] [expr {$top - 2.68}]
    paint_box metal1 [expr {$x0 + 0.37}] [expr {$buf_y + $mid_y}] [expr {$x1 + 0.115}] [expr {$buf_y + $mid_y + 0.23}]

    # output across to its trunk, trunk up and down to the tracks
    set out_y [expr {$buf_y + 2.0 + 0.6 * $bit}]
    set tx [dict get $trunk_x g$bit]
    via1_at [expr {$x1 + 0.485}] $out_y
    paint_box metal2 [expr {$x1 + 0.355}] [expr {$out_y - 0.15}] [expr {$tx + 0.15}] [expr {$out_y + 0.15}]
    via2_at $tx $out_y
}

# trunks span their output and their tracks
foreach {bit low high} [list 0 [expr {$buf_y + 2.0}] [expr {-2 * $pitch_y + 3.75}] \
                             1 [expr {-3 * $pitch_y + 3.75}] [expr {-$pitch_y + 3.75}] \
                             2 [expr {-3 * $pitch_y + 4.35}] [expr {-$pitch_y + 4.35}]] {
    set tx [dict get $trunk_x g$bit]
    paint_box metal3 [expr {$tx - 0.15}] [expr {$low - 0.15}] [expr {$tx + 0.15}] [expr {$high + 0.15}]
}

# buffer rails, vss joining the strap
set buf_right [expr {$buf_x + 5 * $buf_pitch + 0.765}]
paint_box metal1 [expr {$buf_x - 0.765}] [expr {$buf_y - 0.115}] $strap_x1 [expr {$buf_y + 0.115}]
paint_box metal1 [expr {$buf_x - 0.765}] [expr {$buf_y + $vdd_y - 0.115}] $buf_right [expr {$buf_y + $vdd_y + 0.115}]

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

port_label drain metal5 21.0 4.0 23.0 5.4
foreach bit {0 1 2} {
    set x0 [expr {$buf_x + 2 * $bit * $buf_pitch}]
    port_label trim$bit metal1 [expr {$x0 - 0.115}] [expr {$buf_y + 3.0}] [expr {$x0 + 0.115}] [expr {$buf_y + 3.23}]
}
port_label vdd metal1 [expr {$buf_x + 2.0}] [expr {$buf_y + $vdd_y - 0.115}] [expr {$buf_x + 2.23}] [expr {$buf_y + $vdd_y + 0.115}]
port_label vss metal1 $strap_x1 -20.0 $strap_x2 -19.0

writeall force
gds write $cell.gds
quit -noprompt
