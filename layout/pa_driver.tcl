# ------------------------------------------------------------------------------
# pa_driver.tcl : Magic layout of the enable logic and switch driver
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

set cell pa_driver

# The vdd rail sits above the 20 um watchdog resistor, whose vss guard metal
# runs up to its top edge at 25.29 um.
set vdd_y      26.0
set gap        0.52
set wide_gap   1.0
set strap      2.0
array set track {A 10.4 B 11.0 C 11.6 D 12.2 E 12.8}

# Next column centre from the right edge of the last one. The usual gap
# lets the n-wells of neighbouring PMOS merge while their n-tap rings keep
# 0.35 um apart.
proc column {half {space {}}} {
    global edge gap
    if {$space eq ""} {
        set space $gap
    }
    set x [expr {round(($edge + $space + $half) * 200) / 200.0}]
    set edge [expr {$x + $half}]
    return $x
}

# ==============================================================================
# Wiring helpers
# ==============================================================================

# channel track over the listed x, with a via at each
proc wire {name args} {
    global track
    set y $track($name)
    set xs [lsort -real $args]
    paint_box metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.16}]
    foreach x $xs {
        via1_at $x $y
    }
}

proc min_max {a b} {
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# single-finger devices: side is -1 for the left contact, 1 for the right
proc nmos {name x w} {
    place -edge bottom $name $x 0 sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
}

proc pmos {name x w {device sky130_fd_pr__pfet_01v8_hvt}} {
    global vdd_y
    place -edge top $name $x $vdd_y $device w $w l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
}

proc to_vss {x side} {
    lassign [min_max [expr {$x + $side * 0.105}] [expr {$x + $side * 0.335}]] x1 x2
    paint_box metal1 $x1 0.05 $x2 0.6
}

proc to_vdd {x side} {
    global vdd_y
    lassign [min_max [expr {$x + $side * 0.105}] [expr {$x + $side * 0.335}]] x1 x2
    paint_box metal1 $x1 [expr {$vdd_y - 0.6}] $x2 [expr {$vdd_y - 0.05}]
}

# contact metal widened to the outer bar of the column
proc widen {x side y1 y2} {
    lassign [min_max [expr {$x + $side * 0.105}] [expr {$x + $side * 0.6}]] x1 x2
    paint_box metal1 $x1 $y1 $x2 $y2
}

proc outer {x side y1 y2} {
    lassign [min_max [expr {$x + $side * 0.37}] [expr {$x + $side * 0.6}]] x1 x2
    paint_box metal1 $x1 $y1 $x2 $y2
}

proc n_riser {x side w y} {
    widen $x $side 0.475 [expr {0.475 + $w}]
    outer $x $side 0.475 [expr {$y + 0.16}]
}

proc p_riser {x side w y} {
    global vdd_y
    widen $x $side [expr {$vdd_y - 0.475 - $w}] [expr {$vdd_y - 0.475}]
    outer $x $side [expr {$y - 0.16}] [expr {$vdd_y - 0.475}]
}

# drain bar joining the NMOS and PMOS contacts on one side
proc bar {x side wn wp} {
    global vdd_y
    widen $x $side 0.475 [expr {0.475 + $wn}]
    widen $x $side [expr {$vdd_y - 0.475 - $wp}] [expr {$vdd_y - 0.475}]
    outer $x $side 0.475 [expr {$vdd_y - 0.475}]
}

proc gate_line {x wn wp} {
    global vdd_y
    paint_box metal1 [expr {$x - 0.115}] [expr {$wn + 0.75}] [expr {$x + 0.115}] [expr {$vdd_y - $wp - 0.795}]
}

# series and parallel contacts of neighbouring columns
proc n_bridge {xa xb} {
    paint_box metal1 [expr {$xa + 0.105}] 0.6 [expr {$xb - 0.105}] 0.9
}

proc p_bridge {xa xb} {
    global vdd_y
    paint_box metal1 [expr {$xa + 0.105}] [expr {$vdd_y - 0.9}] [expr {$xb - 0.105}] [expr {$vdd_y - 0.6}]
}

# gate column: NMOS on the vss rail, PMOS under the vdd rail
proc pair {n_name p_name x wn wp {p_device sky130_fd_pr__pfet_01v8_hvt}} {
    nmos $n_name $x $wn
    pmos $p_name $x $wp $p_device
    gate_line $x $wn $wp
}

# Gate column whose hvt PMOS is two 2 um fingers, because a single 4 um
# finger lies in the kit's 3 to 5 um bin, which is weak at ff. The drain
# leaves on metal2 and drops onto a bar that rises from the NMOS drain on
# the right.
proc pair2 {n_name p_name x wn} {
    global vdd_y
    nmos $n_name $x $wn
    lassign [pmos_two_fingers $p_name $x $vdd_y sky130_fd_pr__pfet_01v8_hvt] - strip_top pad_bot
    set drop [expr {$pad_bot - 0.415}]
    paint_box metal1 [expr {$x - 0.115}] [expr {$wn + 0.75}] [expr {$x + 0.115}] [expr {$pad_bot + 0.115}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$drop - 0.16}] [expr {$x + 0.16}] [expr {$strip_top - 0.23}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$drop - 0.16}] [expr {$x + 0.645}] [expr {$drop + 0.16}]
    via1_at [expr {$x + 0.485}] $drop
    widen $x 1 0.475 [expr {0.475 + $wn}]
    outer $x 1 0.475 [expr {$drop + 0.16}]
}

file mkdir build/layout
cd build/layout
file delete -force $cell.mag
load $cell
snap internal

# ==============================================================================
# Column positions
# ==============================================================================

set edge $strap
set x_damp     [column 1.53 0.6]
set x_run      [column 0.79]
set x_snub_lb  [column 0.79]
set x_snub_ok  [column 0.79]
set x_lbfb     [column 0.79]
set x_lbs      [column 0.79]
set x_lbinv    [column 0.79]
set x_wdl      [column 0.79]
set x_rl       [column 0.74 $wide_gap]
set x_cap      [column 2.715 $wide_gap]
set x_rh       [column 0.74 $wide_gap]
set x_wdh      [column 0.79 $wide_gap]
set x_hinv     [column 0.79]
set x_hbinv    [column 0.79]
set x_sleep    [column 0.79]
set x_en       [column 0.79]
set x_sb       [column 0.79]
set x_hb       [column 0.79]
set x_ok       [column 0.79]
set x_nand_ok  [column 0.79]
set x_nand_in  [column 1.05]
set x_inv1     [column 1.05]
set x_inv2     [column 1.53]
set x_inv3     [column 4.41]
set x_gate     [expr {$edge + 0.6}]
set right      [expr {$x_gate + $strap}]

# ==============================================================================
# Rails
# ==============================================================================

# wider than the guard metal, so that source vias land on them
paint_box metal1 0 -0.4 $right 0.115
paint_box metal1 0 [expr {$vdd_y - 0.115}] $right [expr {$vdd_y + 0.4}]

# ==============================================================================
# Snubber gate output stage (damp)
# ==============================================================================

# Fingers alternate their gate contacts top and bottom at l = 0.15 um, so
# each device gets a strap on both ends and a joining bar on its inner side.
set x $x_damp
lassign [place -edge bottom XMND $x 0 sky130_fd_pr__nfet_01v8 \
    w 4 l 0.15 nf 2 guard 1 topc 1 botc 1 viagb 100] - y1 - y2
set nd0 [expr {($y1 + $y2) / 2 - 2}]
set nd1 [expr {$nd0 + 4}]
set nmid [expr {($nd0 + $nd1) / 2}]
set npad [expr {$y2 - 0.51}]
paint_box metal1 [expr {$x - 0.385}] 0.395 [expr {$x + 1.0}] 0.625
paint_box metal1 [expr {$x + 0.095}] [expr {$npad - 0.115}] [expr {$x + 1.48}] [expr {$npad + 0.115}]
paint_box metal1 [expr {$x + 0.77}] 0.395 [expr {$x + 1.0}] [expr {$npad + 0.115}]

lassign [place -edge top XMPD $x $vdd_y sky130_fd_pr__pfet_01v8 \
    w 8 l 0.15 nf 4 guard 1 topc 1 botc 1 viagt 100] - y1 - y2
set pd0 [expr {($y1 + $y2) / 2 - 4}]
set pd1 [expr {$pd0 + 8}]
set pmid [expr {($pd0 + $pd1) / 2}]
set pbot [expr {$y1 + 0.51}]
set ptop [expr {$y2 - 0.51}]
paint_box metal1 [expr {$x - 0.865}] [expr {$pbot - 0.115}] [expr {$x + 1.48}] [expr {$pbot + 0.115}]
paint_box metal1 [expr {$x - 0.385}] [expr {$ptop - 0.115}] [expr {$x + 1.48}] [expr {$ptop + 0.115}]

# gate bar of the PMOS, carried down to the NMOS top strap
set x_run_gate [expr {$x + 1.365}]
paint_box metal1 [expr {$x + 1.25}] [expr {$npad - 0.115}] [expr {$x + 1.48}] [expr {$ptop + 0.115}]

# sources to the rails on metal2, drains out to the damp strap
foreach dx {-0.48 0.48} {
    set xs [expr {$x + $dx}]
    column_via $xs [expr {$nd0 + 0.03}] [expr {$nmid - 0.2}]
    via1_at $xs -0.13
    paint_box metal2 [expr {$xs - 0.13}] -0.29 [expr {$xs + 0.13}] [expr {$nmid - 0.17}]
}
column_via $x [expr {$nmid + 0.2}] [expr {$nd1 - 0.03}]
paint_box metal2 0 [expr {$nmid + 0.17}] [expr {$x + 0.13}] $nd1

foreach dx {-0.96 0 0.96} {
    set xs [expr {$x + $dx}]
    column_via $xs [expr {$pmid + 0.2}] [expr {$pd1 - 0.03}]
    via1_at $xs [expr {$vdd_y + 0.13}]
    paint_box metal2 [expr {$xs - 0.13}] [expr {$pmid + 0.17}] [expr {$xs + 0.13}] [expr {$vdd_y + 0.29}]
}
foreach dx {-0.48 0.48} {
    column_via [expr {$x + $dx}] [expr {$pd0 + 0.03}] [expr {$pmid - 0.2}]
}
paint_box metal2 0 $pd0 [expr {$x + 0.61}] [expr {$pmid - 0.17}]

paint_box metal2 0 [expr {$nmid + 0.17}] $strap [expr {$pmid - 0.17}]

# ==============================================================================
# Snubber gate logic
# ==============================================================================

# run inverter
set x $x_run
pair XMNR XMPR $x 8 2
to_vss $x -1
to_vdd $x -1
bar $x 1 8 2

# NAND2 of l_b and ok, series NMOS joined by r1
set x $x_snub_lb
pair XMNR2 XMPR2 $x 1 4 sky130_fd_pr__pfet_01v8
to_vss $x -1
to_vdd $x -1
p_riser $x 1 4 $track(B)
n_bridge $x_snub_lb $x_snub_ok

set x $x_snub_ok
pair XMNR1 XMPR1 $x 1 2
to_vdd $x -1
bar $x 1 1 2

wire A $x_run_gate [expr {$x_run + 0.485}]
wire B $x_run [expr {$x_snub_ok + 0.485}] [expr {$x_snub_lb + 0.485}]

# ==============================================================================
# Carrier low watchdog
# ==============================================================================

# Schmitt trigger from lb to l_b. The feedback NMOS (XMNL3) has its drain
# on a riser to the rail and reaches ls over XMNL2 on metal2.
set x $x_lbfb
nmos XMNL3 $x 1
outer $x -1 0.475 [expr {$vdd_y - 0.05}]
widen $x -1 0.475 1.475
widen $x 1 0.475 1.475
paint_box metal1 [expr {$x - 0.115}] 1.75 [expr {$x + 0.115}] [expr {$track(A) + 0.16}]

set x $x_lbs
nmos XMNL2 $x 2
to_vss $x -1
widen $x 1 0.475 2.475
paint_box metal1 [expr {$x - 0.115}] 2.75 [expr {$x + 0.115}] [expr {$track(B) + 0.16}]
n_bridge $x_lbs $x_lbinv
via1_at [expr {$x_lbfb + 0.485}] 1.3
via1_at [expr {$x_lbs + 0.485}] 1.3
paint_box metal2 [expr {$x_lbfb + 0.325}] 1.14 [expr {$x_lbs + 0.645}] 1.46

set x $x_lbinv
pair XMNL1 XMPL1 $x 2 3 sky130_fd_pr__pfet_01v8
to_vdd $x -1
bar $x 1 2 3
wire A $x_snub_lb $x_lbfb [expr {$x + 0.485}]

# carrier inverter, poly resistor between the PMOS drain (lr) and lb
set x $x_wdl
pair XMNL XMPL $x 2 4 sky130_fd_pr__pfet_01v8
n_riser $x -1 2 $track(B)
to_vss $x 1
to_vdd $x -1
p_riser $x 1 4 $track(A)

# The far end reaches lb on track B by metal1 over the resistor body.
lassign [place -edge bottom XRL $x_rl 0 sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 10.5 guard 1 viagb 100] - y1 - y2
paint_box metal1 [expr {$x_rl - 0.125}] [expr {$track(B) - 0.16}] [expr {$x_rl + 0.125}] [expr {$y2 - 0.6}]
set y_lr [expr {$y1 + 2.4}]
via1_at $x_rl $y_lr
paint_box metal2 [expr {$x_rl - 0.16}] $y_lr [expr {$x_rl + 0.16}] [expr {$track(A) + 0.16}]
paint_box metal2 [expr {$x_wdl + 0.325}] [expr {$track(A) - 0.16}] $x_rl [expr {$track(A) + 0.16}]
via1_at [expr {$x_wdl + 0.485}] $track(A)

# MOS capacitors of both watchdogs
lassign [place -edge bottom XMCH $x_cap 0 sky130_fd_pr__nfet_01v8 \
    w 3 l 4 nf 1 guard 1 topc 1 botc 0 viagb 100] - y1 - y2
foreach side {-1 1} {
    set xs [expr {$x_cap + $side * 2.145}]
    paint_box metal1 [expr {$xs - 0.115}] 0.05 [expr {$xs + 0.115}] 0.6
}
set x_hb_cap [expr {$x_cap - 1}]
paint_box metal1 [expr {$x_hb_cap - 0.115}] [expr {$y2 - 0.51}] [expr {$x_hb_cap + 0.115}] [expr {$track(A) + 0.16}]

lassign [place -edge top XMCL $x_cap $vdd_y sky130_fd_pr__pfet_01v8_lvt \
    w 3 l 4 nf 1 guard 1 topc 0 botc 1 viagt 100] - y1 - y2
foreach side {-1 1} {
    set xs [expr {$x_cap + $side * 2.145}]
    paint_box metal1 [expr {$xs - 0.115}] [expr {$vdd_y - 0.6}] [expr {$xs + 0.115}] [expr {$vdd_y - 0.05}]
}
set x_lb_cap [expr {$x_cap + 1}]
paint_box metal1 [expr {$x_lb_cap - 0.115}] [expr {$track(B) - 0.16}] [expr {$x_lb_cap + 0.115}] [expr {$y1 + 0.515}]

wire B $x_lbs $x_lbinv $x_lb_cap [expr {$x_wdl - 0.485}] $x_rl

# ==============================================================================
# Carrier high watchdog
# ==============================================================================

# The far end of the resistor reaches hb on track A by metal1 over the
# resistor body, so that no metal2 crosses the tracks over it. The guard
# ring's left metal alone meets the rail, because viagb with viagl puts two
# contacts too close at the corner.
lassign [place -edge bottom XRH $x_rh 0 sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 20 guard 1 viagl 100] - y1 - y2
paint_box metal1 [expr {$x_rh - 0.125}] [expr {$track(A) - 0.16}] [expr {$x_rh + 0.125}] [expr {$y2 - 0.595}]
paint_box metal1 [expr {$x_rh - 0.125}] 1.2 [expr {$x_wdh - 0.105}] 1.43

# carrier inverter, NMOS drain (hr) on the left, source on vss
set x $x_wdh
pair XMNH XMPH $x 2 2 sky130_fd_pr__pfet_01v8
to_vdd $x -1
to_vss $x 1
p_riser $x 1 2 $track(A)

# hb to h
set x $x_hinv
pair XMNH1 XMPH1 $x 1 1
to_vss $x -1
to_vdd $x -1
bar $x 1 1 1
wire A $x_hb_cap $x_rh $x_hinv [expr {$x_wdh + 0.485}]

# h to h_b
set x $x_hbinv
pair XMNH2 XMPH2 $x 0.42 1
to_vss $x -1
to_vdd $x -1
bar $x 1 0.42 1
wire B [expr {$x_hinv + 0.485}] $x_hbinv

# ==============================================================================
# Run permission
# ==============================================================================

# sleep inverter
set x $x_sleep
pair XMNS XMPS $x 0.42 1
to_vss $x -1
to_vdd $x -1
bar $x 1 0.42 1

# NAND3 of en, sleep_b and h_b, NMOS in series through o1 and o2
set x $x_en
pair XMNO1 XMPO1 $x 1 1
bar $x -1 1 1
to_vdd $x 1
n_bridge $x_en $x_sb

set x $x_sb
pair XMNO2 XMPO2 $x 1 1
to_vdd $x -1
p_riser $x 1 1 $track(B)
n_bridge $x_sb $x_hb
p_bridge $x_sb $x_hb

set x $x_hb
pair XMNO3 XMPO3 $x 1 1
to_vss $x 1
to_vdd $x 1

# ok inverter
set x $x_ok
pair XMNO XMPO $x 1 2
to_vss $x -1
to_vdd $x -1
bar $x 1 1 2

wire A [expr {$x_sleep + 0.485}] $x_sb
wire E [expr {$x_hbinv + 0.485}] $x_hb
wire B [expr {$x_en - 0.485}] $x_ok [expr {$x_sb + 0.485}]

# ==============================================================================
# Enable gate and tapered inverters
# ==============================================================================

# NAND2 of ok and the carrier, series NMOS joined by na
set x $x_nand_ok
pair XMNB XMPB $x 2 1
to_vss $x -1
to_vdd $x -1
p_riser $x 1 1 $track(A)
n_bridge $x_nand_ok $x_nand_in

set x $x_nand_in
pair2 XMNA XMPA $x 2

wire C $x_snub_ok $x_nand_ok [expr {$x_ok + 0.485}]
wire D $x_wdl $x_nand_in $x_wdh

# first inverter
set x $x_inv1
pair2 XMN1 XMP1 $x 1.6
to_vss $x -1
wire A [expr {$x_nand_ok + 0.485}] $x_inv1 [expr {$x_nand_in + 0.485}]

# second inverter, four PMOS fingers with a metal2 drain bar
set x $x_inv2
nmos XMN2 $x 6.4
to_vss $x -1
n_riser $x 1 6.4 $track(A)

lassign [place -edge top XMP2 $x $vdd_y sky130_fd_pr__pfet_01v8_hvt \
    w 6 l 0.15 nf 4 guard 1 topc 1 botc 1 viagt 100] - y1 - y2
set pd0 [expr {($y1 + $y2) / 2 - 3}]
set pd1 [expr {$pd0 + 6}]
set pmid [expr {($pd0 + $pd1) / 2}]
set pbot [expr {$y1 + 0.51}]
set ptop [expr {$y2 - 0.51}]
paint_box metal1 [expr {$x - 1.48}] [expr {$pbot - 0.115}] [expr {$x + 0.385}] [expr {$pbot + 0.115}]
paint_box metal1 [expr {$x - 1.48}] [expr {$ptop - 0.115}] [expr {$x + 0.865}] [expr {$ptop + 0.115}]
paint_box metal1 [expr {$x - 1.48}] [expr {$pbot - 0.115}] [expr {$x - 1.25}] [expr {$ptop + 0.115}]
paint_box metal1 [expr {$x - 0.115}] [expr {6.4 + 0.75}] [expr {$x + 0.115}] $pbot

foreach dx {-0.96 0 0.96} {
    set xs [expr {$x + $dx}]
    column_via $xs [expr {$pmid + 0.2}] [expr {$pd1 - 0.03}]
    via1_at $xs [expr {$vdd_y + 0.13}]
    paint_box metal2 [expr {$xs - 0.13}] [expr {$pmid + 0.17}] [expr {$xs + 0.13}] [expr {$vdd_y + 0.29}]
}
foreach dx {-0.48 0.48} {
    column_via [expr {$x + $dx}] [expr {$pd0 + 0.03}] [expr {$pmid - 0.2}]
}
paint_box metal2 [expr {$x - 0.61}] $pd0 [expr {$x + 0.645}] [expr {$pmid - 0.17}]
paint_box metal2 [expr {$x + 0.325}] $track(A) [expr {$x + 0.645}] $pd0
wire B [expr {$x_inv1 + 0.485}] $x_inv2

# ==============================================================================
# Output inverter (gate)
# ==============================================================================

set x $x_inv3
set wn 4.67
set wp 7.5
lassign [place -edge bottom XMN3 $x 0 sky130_fd_pr__nfet_01v8 \
    w $wn l 0.15 nf 6 guard 1 topc 1 botc 1 viagb 100] - y1 - y2
set nd0 [expr {($y1 + $y2 - $wn) / 2}]
set nd1 [expr {$nd0 + $wn}]
set nmid [expr {($nd0 + $nd1) / 2}]
set nbot [expr {$y1 + 0.51}]
set ntop [expr {$y2 - 0.51}]
paint_box metal1 [expr {$x - 1.96}] [expr {$nbot - 0.115}] [expr {$x + 0.865}] [expr {$nbot + 0.115}]
paint_box metal1 [expr {$x - 1.96}] [expr {$ntop - 0.115}] [expr {$x + 1.345}] [expr {$ntop + 0.115}]

lassign [place -edge top XMP3 $x $vdd_y sky130_fd_pr__pfet_01v8_hvt \
    w $wp l 0.15 nf 16 guard 1 topc 1 botc 1 viagt 100] - y1 - y2
set pd0 [expr {($y1 + $y2 - $wp) / 2}]
set pd1 [expr {$pd0 + $wp}]
set pmid [expr {($pd0 + $pd1) / 2}]
set pbot [expr {$y1 + 0.51}]
set ptop [expr {$y2 - 0.51}]
paint_box metal1 [expr {$x - 4.36}] [expr {$pbot - 0.115}] [expr {$x + 3.265}] [expr {$pbot + 0.115}]
paint_box metal1 [expr {$x - 4.36}] [expr {$ptop - 0.115}] [expr {$x + 3.745}] [expr {$ptop + 0.115}]
paint_box metal1 [expr {$x - 4.36}] [expr {$pbot - 0.115}] [expr {$x - 4.13}] [expr {$ptop + 0.115}]

# NMOS gate bar, carried up to the PMOS bottom strap
set x_n2_gate [expr {$x - 1.845}]
paint_box metal1 [expr {$x - 1.96}] [expr {$nbot - 0.115}] [expr {$x - 1.73}] [expr {$pbot + 0.115}]
wire A [expr {$x_inv2 + 0.485}] $x_n2_gate

# sources to the rails on metal2, drains out to the gate strap
for {set i 0} {$i <= 6} {incr i} {
    set xs [expr {$x + ($i - 3) * 0.48}]
    if {$i % 2 == 0} {
        column_via $xs [expr {$nd0 + 0.03}] [expr {$nmid - 0.2}]
        via1_at $xs -0.13
        paint_box metal2 [expr {$xs - 0.13}] -0.29 [expr {$xs + 0.13}] [expr {$nmid - 0.17}]
    } else {
        column_via $xs [expr {$nmid + 0.2}] [expr {$nd1 - 0.03}]
    }
}
paint_box metal2 [expr {$x - 1.09}] [expr {$nmid + 0.17}] $right $nd1

for {set i 0} {$i <= 16} {incr i} {
    set xs [expr {$x + ($i - 8) * 0.48}]
    if {$i % 2 == 0} {
        column_via $xs [expr {$pmid + 0.2}] [expr {$pd1 - 0.03}]
        via1_at $xs [expr {$vdd_y + 0.13}]
        paint_box metal2 [expr {$xs - 0.13}] [expr {$pmid + 0.17}] [expr {$xs + 0.13}] [expr {$vdd_y + 0.29}]
    } else {
        column_via $xs [expr {$pd0 + 0.03}] [expr {$pmid - 0.2}]
    }
}
paint_box metal2 [expr {$x - 3.97}] $pd0 $right [expr {$pmid - 0.17}]

paint_box metal2 $x_gate [expr {$nmid + 0.17}] $right [expr {$pmid - 0.17}]

# ==============================================================================
# Ports, in the order of the schematic
# ==============================================================================

set x_in [expr {$x_rh + 1.2}]
port_label in    metal2 $x_in [expr {$track(D) - 0.16}] [expr {$x_in + 0.32}] [expr {$track(D) + 0.16}]
port_label en    metal1 [expr {$x_en - 0.115}] 16.0 [expr {$x_en + 0.115}] 16.23
port_label sleep metal1 [expr {$x_sleep - 0.115}] 14.0 [expr {$x_sleep + 0.115}] 14.23
port_label gate  metal2 $x_gate 12.0 $right 12.4
port_label damp  metal2 0 12.0 $strap 12.4
port_label vdd   metal1 1.0 [expr {$vdd_y - 0.115}] 1.4 [expr {$vdd_y + 0.4}]
port_label vss   metal1 1.0 -0.4 1.4 0.115

writeall force
gds write $cell.gds
quit -noprompt
