# SIZES
set finger_width 5.0
set finger_length 0.15
set main_fingers 64
set replica_half_fingers 2
set dummy_fingers 2
set load_width 5.73
set load_length 18.1
set load_strips 2
set filter_width 0.69
set filter_length 10.0
set mim_side 30.0
set gate_cap_columns 3
set cascode_cap_columns 1
set cap_rows 2
set contact_cover 45
set via_reach 1.0
set rfin_lead 4.0
set d1_bar 0.5
set island_gap 1.0
set row_gap 1.8
set plane_strap 6.0
set step_width 2.85
set step_length 0.55
set switch_fingers 9
set step_cap_side 14

# GENERATOR GEOMETRY
# Below L 0.26 um the nfet generator alternates its gate contacts, so min_allc 0 keeps both ends and a longer min_effl widens the pitch for the poly pads.
set effective_length 0.25
set pitch [expr {$effective_length + 0.29}]
set inset 0.145
set half [expr {$finger_width / 2.0}]
set load_body [expr {($load_length - 0.16) / 2.0}]
set filter_body [expr {($filter_length - 0.16) / 2.0}]
set load_pitch [expr {$load_width + 0.48}]
set load_pad [expr {$load_width / 2.0 - 0.02}]
set step_body [expr {($step_length - 0.16) / 2.0}]
set step_pad [expr {$step_width / 2.0 - 0.02}]
set cap_pitch [expr {$mim_side + 3.06}]
set cap_width [expr {$mim_side + 1.86}]

set output build/gds/cg_stage.gds
set vias {}

proc grid {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Vias are painted last, over the metal, so that a later rectangle cannot erase one.
proc via {type x1 y1 x2 y2} {
    global vias
    set bottom [dict get {via1 m1 via2 m2 via3 m3} $type]
    set top [dict get {via1 m2 via2 m3 via3 m4} $type]
    rect $bottom [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $top [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    lappend vias [list $type $x1 $y1 $x2 $y2]
}

proc place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
}

proc tag {name layer x1 y1 x2 y2 {port 1}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$port} {port make}
}

proc device_width {fingers} {
    global pitch
    return [expr {($fingers - 1) * $pitch + 0.83}]
}

proc column {left k} {
    global inset pitch
    return [expr {$left + $inset + $k * $pitch}]
}

# DEVICE CELLS
# The generator's metal 1 covers only the half of each contact column that takes its via, so the source and drain columns never face each other on metal 1.
# Coverage "+45 -45" puts the even columns (the outer ones) in the upper half, "-45 +45" in the lower.
proc nfet_cell {name fingers source drain} {
    global finger_width finger_length effective_length
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $finger_width l $finger_length nf $fingers guard 0 topc 1 botc 1 min_allc 0 min_effl $effective_length \
        viasrc $source viadrn $drain]]
}
# M1's RFIN columns carry metal 1 over 90 % of their height, for a lower source resistance, and its D1 columns 45 %.
nfet_cell cg_stage_input $main_fingers +90 -$contact_cover
nfet_cell cg_stage_cascode $main_fingers -$contact_cover +$contact_cover
nfet_cell cg_stage_replica $replica_half_fingers -$contact_cover +$contact_cover
nfet_cell cg_stage_dummy $dummy_fingers 100 100

load cg_stage_load
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list w $load_width l $load_length nx [expr {$load_strips + 2}] guard 0]]

load cg_stage_switch
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    [list w $finger_width l $finger_length nf $switch_fingers guard 0 topc 1 botc 1 min_allc 0 min_effl $effective_length \
    viasrc +$contact_cover viadrn -$contact_cover]]

load cg_stage_step
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [list w $step_width l $step_length nx 1 guard 0]]

load cg_stage_step_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $step_cap_side l $step_cap_side nx 1 ny 1]]

load cg_stage_filter
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    [list w $filter_width l $filter_length nx 1 guard 0]]

foreach {name columns} [list cg_stage_gate_cap $gate_cap_columns cg_stage_cascode_cap $cascode_cap_columns] {
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $mim_side l $mim_side nx $columns ny $cap_rows]]
}

load cg_stage
snap internal

# ROWS
# Row A holds M1 between the two halves of its replica M3, row B M2 between the halves of M4, each between two dummies.
set dummy [device_width $dummy_fingers]
set replica [device_width $replica_half_fingers]
set left_replica [expr {$dummy + $island_gap}]
set main_left [expr {$left_replica + $replica + $island_gap}]
set main_right [expr {$main_left + [device_width $main_fingers]}]
set right_replica [expr {$main_right + $island_gap}]
set dummy_left [expr {$right_replica + $replica + $island_gap}]
set dummy_right [expr {$dummy_left + $dummy}]
set irep_left [expr {$dummy + 0.3}]
set irep_right [expr {$right_replica + $replica + 0.3}]
set row_a 0.0
set row_b [expr {2 * ($half + 1.16) + $row_gap}]
set mid [expr {($main_left + $main_right) / 2.0}]

proc island {cell left fingers y lower} {
    global half
    place $cell [expr {$left + [device_width $fingers] / 2.0}] $y
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [column $left $k]
        if {$k % 2 == $lower} {
            set y1 [expr {$y - $half + 0.15}]
            set y2 [expr {$y1 + $::via_reach}]
        } else {
            set y1 [expr {$y + $half - 0.15 - $::via_reach}]
            set y2 [expr {$y + $half - 0.15}]
        }
        via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

proc gate_bars {left right y} {
    global half
    rect m1 $left [expr {$y + $half + 0.16}] $right [expr {$y + $half + 1.16}]
    rect m1 $left [expr {$y - $half - 1.16}] $right [expr {$y - $half - 0.16}]
}

proc dummy_cover {left right y} {
    global half
    rect m1 $left [expr {$y - $half - 0.44}] $right [expr {$y + $half + 0.44}]
}

foreach y [list $row_a $row_b] {
    place cg_stage_dummy [expr {$dummy / 2.0}] $y
    place cg_stage_dummy [expr {$dummy_left + $dummy / 2.0}] $y
    dummy_cover -0.55 $dummy $y
    dummy_cover $dummy_left [expr {$dummy_right + 0.55}] $y
    island cg_stage_replica $left_replica $replica_half_fingers $y 0
    island cg_stage_replica $right_replica $replica_half_fingers $y 0
}
island cg_stage_input $main_left $main_fingers $row_a 1
island cg_stage_cascode $main_left $main_fingers $row_b 0

gate_bars $irep_left [expr {$left_replica + $replica - 0.27}] $row_a
gate_bars [expr {$main_left + 0.27}] [expr {$main_right - 0.27}] $row_a
gate_bars [expr {$right_replica + 0.27}] [expr {$irep_right + 0.4}] $row_a
gate_bars [expr {$left_replica + 0.27}] [expr {$right_replica + $replica - 0.27}] $row_b

# RING
# The top side stays on local interconnect so that the replica's lines cross it on metal 1.
set ring_left -1.1
set ring_bottom [expr {$row_a - $half - 2.21}]
set ring_top [expr {$row_b + $half + 2.21}]
set ring_right [expr {$dummy_right + 1.1}]
rect psd $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
rect psd $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
rect psd $ring_left $ring_bottom -0.5 $ring_top
rect psd [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
rect li -1.0 [expr {$ring_bottom + 0.1}] [expr {$ring_right - 0.1}] [expr {$ring_bottom + 0.5}]
rect li -1.0 [expr {$ring_top - 0.5}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.1}]
rect li -1.0 [expr {$ring_bottom + 0.1}] -0.6 [expr {$ring_top - 0.1}]
rect li [expr {$ring_right - 0.5}] [expr {$ring_bottom + 0.1}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.1}]
rect psc -0.885 [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$ring_bottom + 0.385}]
rect psc -0.885 [expr {$ring_top - 0.385}] [expr {$ring_right - 0.215}] [expr {$ring_top - 0.215}]
rect psc -0.885 [expr {$ring_bottom + 0.215}] -0.715 [expr {$ring_top - 0.215}]
rect psc [expr {$ring_right - 0.385}] [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$ring_top - 0.215}]
# A tap strip between the rows halves the substrate's path from M1's body to the ring. Its local interconnect passes under the replica's lines.
set tap_y [expr {($row_a + $row_b) / 2.0}]
rect psd $ring_left [expr {$tap_y - 0.3}] $ring_right [expr {$tap_y + 0.3}]
rect li -1.0 [expr {$tap_y - 0.25}] [expr {$ring_right - 0.1}] [expr {$tap_y + 0.25}]
rect psc -0.885 [expr {$tap_y - 0.085}] [expr {$ring_right - 0.215}] [expr {$tap_y + 0.085}]
rect m1 [expr {$irep_left + 0.7}] [expr {$tap_y - 0.25}] [expr {$irep_right - 0.3}] [expr {$tap_y + 0.25}]
rect mcon [expr {$irep_left + 0.85}] [expr {$tap_y - 0.085}] [expr {$irep_right - 0.45}] [expr {$tap_y + 0.085}]
set m1_top [expr {$ring_top - 0.05}]
rect m1 -1.05 [expr {$ring_bottom + 0.05}] [expr {$ring_right - 0.05}] [expr {$ring_bottom + 0.55}]
rect m1 -3.0 [expr {$ring_bottom + 0.05}] -0.55 $m1_top
rect m1 [expr {$ring_right - 0.55}] [expr {$ring_bottom + 0.05}] [expr {$ring_right - 0.05}] $m1_top
rect mcon -0.885 [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$ring_bottom + 0.385}]
rect mcon -0.885 [expr {$ring_bottom + 0.215}] -0.715 [expr {$m1_top - 0.5}]
rect mcon [expr {$ring_right - 0.385}] [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$m1_top - 0.5}]

# RF PATH
# RFIN runs along the lower edge of row A on metal 2 with metal 3 above it, and leaves through a gap in the VG strap to the bottom edge.
# D1 runs as metal-2 straps a column straight up from M1's drain to M2's source, tied by one thin bar, and OUTS along the upper edge of row B.
set reach [expr {$via_reach + 0.21}]
set rfin_low [expr {$row_a - $half + 0.09}]
set rfin_high [expr {$row_a - $half + $reach}]
set cell_bottom [expr {$ring_bottom - 1.5}]
rect m2 $main_left $rfin_low $main_right $rfin_high
rect m3 $main_left [expr {$rfin_low + 0.06}] $main_right $rfin_high
for {set k 0} {$k <= $main_fingers} {incr k 2} {
    set x [column $main_left $k]
    via via2 [expr {$x - 0.14}] [expr {$rfin_low + 0.3}] [expr {$x + 0.14}] [expr {$rfin_high - 0.1}]
}
rect m2 [expr {$mid - $rfin_lead / 2.0}] $cell_bottom [expr {$mid + $rfin_lead / 2.0}] $rfin_low
set d1_y [expr {($row_a + $row_b) / 2.0}]
for {set k 0} {$k <= $main_fingers} {incr k 2} {
    set x [column $main_left $k]
    rect m2 [expr {$x - 0.19}] [expr {$row_a + $half - $reach}] [expr {$x + 0.19}] [expr {$row_b - $half + $reach}]
}
rect m2 $main_left [expr {$d1_y - $d1_bar / 2.0}] $main_right [expr {$d1_y + $d1_bar / 2.0}]
set outs_low [expr {$row_b + $half - $reach}]
set outs_high [expr {$row_b + $half - 0.09}]
rect m2 $main_left $outs_low $main_right $outs_high
# OUTS climbs over the gate bar at the right replica, where the VCAS strap stops, to pass above M4's drain bus.
set outs_run_low [expr {$row_b + $half + 0.16}]
set outs_run_high [expr {$row_b + $half + 1.16}]
rect m2 [expr {$main_right - 1.0}] $outs_low [expr {$main_right + 0.6}] $outs_run_high

# GATE STRAPS
# Each gate bar of M1 and M2 gets a metal-2 strap with vias along its whole length, a metal-3 strap above, and VG a metal-4 sheet over all.
# Between the rows the straps come down through pads between the D1 straps, one at every odd column.
set vg_low [expr {$row_a - $half - 1.16}]
set vg_high [expr {$row_a - $half - 0.16}]
set gap_left [expr {$mid - $rfin_lead / 2.0 - 0.3}]
set gap_right [expr {$mid + $rfin_lead / 2.0 + 0.3}]
foreach {x1 x2} [list [expr {$main_left + 0.27}] $gap_left $gap_right [expr {$main_right - 0.27}]] {
    rect m2 $x1 $vg_low $x2 $vg_high
    via via1 [expr {$x1 + 0.1}] [expr {$vg_low + 0.1}] [expr {$x2 - 0.1}] [expr {$vg_low + 0.36}]
    via via2 [expr {$x1 + 0.1}] [expr {$vg_high - 0.38}] [expr {$x2 - 0.1}] [expr {$vg_high - 0.1}]
}
set vg_strap_low [expr {$ring_bottom - 0.2}]
rect m3 [expr {$main_left + 0.27}] $vg_strap_low [expr {$main_right - 0.27}] $vg_high
via via3 [expr {$main_left + 0.4}] [expr {$vg_strap_low + 0.1}] [expr {$main_right - 0.4}] [expr {$vg_low - 0.15}]

proc bar_pads {left fingers y1 y2 net_low} {
    for {set k 1} {$k < $fingers} {incr k 2} {
        set x [column $left $k]
        rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        if {$net_low} {
            via via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y1 + 0.32}]
            via via2 [expr {$x - 0.14}] [expr {$y2 - 0.34}] [expr {$x + 0.14}] [expr {$y2 - 0.06}]
        } else {
            via via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y1 + 0.34}]
            via via1 [expr {$x - 0.13}] [expr {$y2 - 0.32}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
        }
    }
}
set vg_mid_low [expr {$row_a + $half + 0.16}]
set vg_mid_high [expr {$row_a + $half + 1.16}]
bar_pads $main_left $main_fingers $vg_mid_low $vg_mid_high 1
set vg_mid_strap_low [expr {$row_a + 1.0}]
rect m3 [expr {$main_left + 0.27}] $vg_mid_strap_low [expr {$main_right - 0.27}] [expr {$vg_mid_high + 0.05}]
via via3 [expr {$main_left + 0.4}] [expr {$vg_mid_strap_low + 0.1}] [expr {$main_right - 0.4}] [expr {$vg_mid_strap_low + 0.5}]

set vcas_mid_low [expr {$row_b - $half - 1.16}]
set vcas_mid_high [expr {$row_b - $half - 0.16}]
bar_pads $main_left $main_fingers $vcas_mid_low $vcas_mid_high 0
set vcas_top_low [expr {$row_b + $half + 0.16}]
set vcas_top_high [expr {$row_b + $half + 1.16}]
set vcas_strap_right [expr {$main_right - 1.4}]
rect m2 [expr {$left_replica + 0.27}] $vcas_top_low $vcas_strap_right $vcas_top_high
via via1 [expr {$left_replica + 0.37}] [expr {$vcas_top_low + 0.1}] [expr {$vcas_strap_right - 0.1}] [expr {$vcas_top_low + 0.36}]
via via2 [expr {$left_replica + 0.37}] [expr {$vcas_top_high - 0.38}] [expr {$vcas_strap_right - 0.1}] [expr {$vcas_top_high - 0.1}]

# REPLICA
# M3's source straps run down to the VSS bar at the bottom edge on their own, apart from the ring.
# N34 joins the two halves on metal 3 between the VG and VCAS straps, IREP on metal 2 above the ring.
set n34_low [expr {$d1_y - 0.2}]
set n34_high [expr {$d1_y + 0.2}]
rect m3 [expr {$left_replica + 0.1}] $n34_low [expr {$right_replica + $replica - 0.1}] $n34_high
set irep_run [expr {$ring_top + 0.3}]
set vss_bar_high [expr {$ring_bottom - 0.6}]
foreach {left line} [list $left_replica $irep_left $right_replica $irep_right] {
    set right [expr {$left + $replica}]
    set centre [expr {($left + $right) / 2.0}]
    rect m2 $left $rfin_low $right [expr {$row_a - 0.19}]
    rect m2 [expr {$centre - 0.4}] $cell_bottom [expr {$centre + 0.4}] $rfin_low
    via via2 [expr {$centre - 0.3}] [expr {$cell_bottom + 0.1}] [expr {$centre + 0.3}] [expr {$vss_bar_high - 0.1}]
    rect m2 $left [expr {$row_a + 0.19}] $right [expr {$row_b - 0.19}]
    via via2 [expr {$left + 0.1}] [expr {$n34_low + 0.05}] [expr {$right - 0.1}] [expr {$n34_high - 0.05}]
    rect m2 [expr {min($left, $line)}] [expr {$row_b + 0.19}] [expr {max($right, $line + 0.4)}] [expr {$row_b + $half - 0.09}]
    via via1 [expr {$line + 0.07}] [expr {$row_b + 0.5}] [expr {$line + 0.33}] [expr {$row_b + $half - 0.4}]
    rect m1 $line [expr {$row_a - $half - 1.16}] [expr {$line + 0.4}] [expr {$irep_run + 0.6}]
    via via1 [expr {$line + 0.07}] [expr {$irep_run + 0.07}] [expr {$line + 0.33}] [expr {$irep_run + 0.53}]
}

# FILTER
# RFG stands left of the ring, IREP at its lower end and VG at its upper end.
set filter_x [expr {$ring_left - $plane_strap - 2.0}]
set filter_y [expr {$irep_run + $filter_body + 2.13 - 0.5}]
place cg_stage_filter $filter_x $filter_y
set filter_top [expr {$filter_y + $filter_body + 2.13}]
set filter_bottom [expr {$filter_y - $filter_body - 2.13}]
set filter_pad_low [expr {$filter_y - $filter_body - 0.025}]
set filter_pad_high [expr {$filter_y + $filter_body + 0.025}]
rect m2 [expr {$filter_x - 0.3}] $irep_run [expr {$irep_right + 0.4}] [expr {$irep_run + 0.6}]
via via1 [expr {$filter_x - 0.13}] [expr {$filter_bottom + 0.5}] [expr {$filter_x + 0.13}] [expr {$filter_pad_low - 0.1}]
rect m2 [expr {$filter_x - 0.3}] [expr {$filter_bottom + 0.4}] [expr {$filter_x + 0.3}] [expr {$irep_run + 0.6}]
set irep_pin_x [expr {$filter_x - 3.0}]
rect m2 [expr {$irep_pin_x - 0.5}] $cell_bottom [expr {$irep_pin_x + 0.5}] [expr {$irep_run + 0.6}]
rect m2 [expr {$irep_pin_x - 0.5}] $irep_run $filter_x [expr {$irep_run + 0.6}]
via via1 [expr {$filter_x - 0.13}] [expr {$filter_pad_high + 0.1}] [expr {$filter_x + 0.13}] [expr {$filter_pad_high + 0.8}]
via via2 [expr {$filter_x - 0.14}] [expr {$filter_pad_high + 1.1}] [expr {$filter_x + 0.14}] [expr {$filter_top - 0.2}]
rect m2 [expr {$filter_x - 0.2}] [expr {$filter_pad_high}] [expr {$filter_x + 0.2}] [expr {$filter_top - 0.1}]
rect m3 [expr {$filter_x - 0.4}] [expr {$filter_pad_high + 1.0}] [expr {$filter_x + 0.4}] [expr {$filter_top + 1.0}]
via via3 [expr {$filter_x - 0.25}] [expr {$filter_top + 0.1}] [expr {$filter_x + 0.25}] [expr {$filter_top + 0.9}]

# LOAD
# RL stands right of the ring, its lower pads on OUTS, which leaves on metal 2 for the right edge.
set load_span [expr {($load_strips + 2) * $load_pitch - 0.48}]
set load_left [expr {$ring_right + 3.5}]
set load_x [expr {$load_left + $load_span / 2.0}]
set pad_low [expr {$outs_run_low - 0.1}]
set load_y [expr {$pad_low + $load_body + 2.1}]
place cg_stage_load $load_x $load_y
set pad_high [expr {$load_y + $load_body + 2.1}]
set step_x [expr {$load_x + ($load_strips + 1) / 2.0 * $load_pitch + $load_pitch + 2.5}]
set switch_y [expr {$pad_low + 12.8}]
set step_cap_x [expr {$step_x + 14.73}]
set step_cap_y [expr {$pad_low + 10.0}]
set cell_right [expr {$step_cap_x + $step_cap_side / 2.0 + 1.93}]
for {set k 0} {$k < $load_strips + 2} {incr k} {
    set x [expr {$load_x + ($k - ($load_strips + 1) / 2.0) * $load_pitch}]
    set strip($k) $x
    if {$k == 0 || $k == $load_strips + 1} {
        rect m1 [expr {$x - $load_pad}] [expr {$pad_low - 0.9}] [expr {$x + $load_pad}] $pad_high
    } else {
        via via1 [expr {$x - $load_pad + 0.145}] [expr {$pad_low + 0.1}] [expr {$x + $load_pad - 0.145}] [expr {$pad_low + 1.945}]
        via via1 [expr {$x - $load_pad + 0.145}] [expr {$pad_high - 1.945}] [expr {$x + $load_pad - 0.145}] [expr {$pad_high - 0.1}]
    }
}
# The dummy strips are tied to the ring by metal 1 below the load.
rect m1 [expr {$ring_right - 0.55}] [expr {$pad_low - 0.9}] [expr {$strip([expr {$load_strips + 1}]) + $load_pad}] [expr {$pad_low - 0.3}]
rect m2 [expr {$main_right - 1.0}] $outs_run_low $cell_right [expr {$pad_low + 2.0}]
rect m2 [expr {$strip(1) - $load_pad}] [expr {$pad_high - 2.105}] $cell_right [expr {$pad_high + 0.06}]

# GAIN STEP
# RS stands right of RL with its lower pad on the OUTS run. MS sits above it in its own well, source and well on VDD, drain on SW.
# CS spans RS, from SW on its top plate to OUTS on its bottom plate, right of both.
set step_y [expr {$pad_low + $step_body + 2.1}]
place cg_stage_step $step_x $step_y
via via1 [expr {$step_x - $step_pad + 0.15}] [expr {$pad_low + 0.1}] [expr {$step_x + $step_pad - 0.15}] [expr {$pad_low + 1.9}]
set sw_low [expr {$step_y + $step_body + 0.055}]
via via1 [expr {$step_x - 0.9}] [expr {$sw_low + 0.1}] [expr {$step_x + 0.9}] [expr {$sw_low + 1.9}]
set switch_left [expr {$step_x - [device_width $switch_fingers] / 2.0}]
set switch_right [expr {$switch_left + [device_width $switch_fingers]}]
island cg_stage_switch $switch_left $switch_fingers $switch_y 1
rect m2 [expr {$step_x - 1.0}] $sw_low [expr {$step_x + 1.0}] [expr {$switch_y - $half + 0.2}]
rect m2 $switch_left [expr {$switch_y - $half + 0.09}] $switch_right [expr {$switch_y - $half + $reach}]
rect m1 $switch_left [expr {$switch_y + 2.705}] [expr {$switch_right + 0.7}] [expr {$switch_y + 3.2}]
rect m1 $switch_left [expr {$switch_y - 3.2}] [expr {$switch_right + 0.7}] [expr {$switch_y - 2.705}]
rect m1 [expr {$switch_right + 0.3}] [expr {$switch_y - 3.2}] [expr {$switch_right + 0.7}] [expr {$switch_y + 3.2}]
via via1 [expr {$switch_right + 0.37}] [expr {$switch_y - 0.4}] [expr {$switch_right + 0.63}] [expr {$switch_y + 0.4}]
# GAIN leaves above CS, away from its OUTS plate.
set gain_y [expr {$pad_high - 3.8}]
rect m2 [expr {$switch_right + 0.3}] [expr {$switch_y - 0.5}] [expr {$switch_right + 1.3}] [expr {$gain_y + 0.5}]
rect m2 [expr {$switch_right + 0.3}] [expr {$gain_y - 0.5}] $cell_right [expr {$gain_y + 0.5}]
set tap_low [expr {$switch_y + 3.6}]
rect nwell [expr {$switch_left - 1.0}] [expr {$switch_y - 3.4}] [expr {$switch_right + 1.2}] [expr {$tap_low + 0.9}]
rect nsd [expr {$switch_left - 0.6}] $tap_low [expr {$switch_right + 0.8}] [expr {$tap_low + 0.6}]
rect li [expr {$switch_left - 0.5}] [expr {$tap_low + 0.1}] [expr {$switch_right + 0.7}] [expr {$tap_low + 0.5}]
rect nsc [expr {$switch_left - 0.385}] [expr {$tap_low + 0.215}] [expr {$switch_right + 0.585}] [expr {$tap_low + 0.385}]
rect m1 [expr {$switch_left - 0.55}] [expr {$tap_low + 0.05}] [expr {$switch_right + 0.75}] [expr {$tap_low + 0.55}]
rect mcon [expr {$switch_left - 0.385}] [expr {$tap_low + 0.215}] [expr {$switch_right + 0.585}] [expr {$tap_low + 0.385}]
rect m2 $switch_left [expr {$switch_y + $half - $reach}] $switch_right [expr {$switch_y + $half - 0.09}]
rect m2 [expr {$switch_left - 0.6}] [expr {$switch_y + $half - $reach}] [expr {$switch_left + 0.6}] [expr {$pad_high - 2.0}]
via via1 [expr {$switch_left - 0.45}] [expr {$tap_low + 0.11}] [expr {$switch_left + 0.45}] [expr {$tap_low + 0.49}]
place cg_stage_step_cap $step_cap_x $step_cap_y
set cap_edge [expr {$step_cap_x - $step_cap_side / 2.0 - 0.93}]
rect m3 [expr {$step_cap_x - 1.5}] $outs_run_low [expr {$step_cap_x + 1.5}] [expr {$step_cap_y - $step_cap_side / 2.0}]
via via2 [expr {$step_cap_x - 1.4}] [expr {$outs_run_low + 0.1}] [expr {$step_cap_x + 1.4}] [expr {$pad_low + 1.9}]
rect m4 [expr {$cap_edge - 2.5}] [expr {$step_cap_y - 1.5}] [expr {$cap_edge + 1.5}] [expr {$step_cap_y + 1.5}]
via via3 [expr {$cap_edge - 2.4}] [expr {$step_cap_y + 0.1}] [expr {$cap_edge - 1.3}] [expr {$step_cap_y + 1.3}]
rect m3 [expr {$cap_edge - 2.5}] [expr {$step_cap_y - 1.45}] [expr {$cap_edge - 1.2}] [expr {$step_cap_y + 1.45}]
via via2 [expr {$cap_edge - 2.4}] [expr {$step_cap_y - 1.3}] [expr {$cap_edge - 1.3}] [expr {$step_cap_y - 0.1}]
rect m2 [expr {$step_x + 0.5}] [expr {$step_cap_y - 1.0}] [expr {$cap_edge - 1.2}] [expr {$step_cap_y - 0.2}]

# VCAS
# Metal-3 straps over both gate bars of row B, joined over the left half of M4, leave along the lower one under the load for the cascode capacitor and the bottom edge.
# Neither covers the OUTS bus or its run.
set vcas_pin_x [expr {$ring_right + 0.3}]
set vcas_run_low [expr {$vcas_mid_low - 0.05}]
set vcas_run_high [expr {$vcas_mid_high + 0.05}]
rect m3 [expr {$left_replica + 0.1}] [expr {$vcas_top_low - 0.05}] [expr {$right_replica + $replica - 0.1}] [expr {$vcas_top_high + 0.05}]
foreach left [list $left_replica $right_replica] {
    rect m3 [expr {$left + 0.1}] $vcas_run_low [expr {$left + $replica - 0.1}] [expr {$vcas_top_high + 0.05}]
}
rect m3 $vcas_pin_x $cell_bottom [expr {$vcas_pin_x + 1.2}] $vcas_run_high

# CAPACITORS
# Both arrays sit above the rows and the load on one metal-3 plane at VSS, VG's three columns over the rows and VCAS's over the load.
set gate_cap_width [expr {($gate_cap_columns - 1) * $cap_pitch + $cap_width}]
set cascode_cap_width [expr {($cascode_cap_columns - 1) * $cap_pitch + $cap_width}]
set cap_height [expr {$cap_rows * ($mim_side + 1.0) + ($cap_rows - 1) * 1.2}]
set cap_right $cell_right
set cascode_cap_left [expr {$cap_right - $cascode_cap_width}]
set cap_left [expr {$cascode_cap_left - 1.2 - $gate_cap_width}]
set band [expr {$pad_high + 2.0}]
place cg_stage_gate_cap [expr {$cap_left + $gate_cap_width / 2.0}] [expr {$band + $cap_height / 2.0}]
place cg_stage_cascode_cap [expr {$cascode_cap_left + $cascode_cap_width / 2.0}] [expr {$band + $cap_height / 2.0}]
rect m3 $cap_left [expr {$band + 0.6}] $cap_right [expr {$band + $cap_height - 0.6}]

# The VG sheet on metal 4 covers M1, the filter and the straps, and meets the stub under every VG column through a tab.
# Tabs and sheet keep clear of the metal-4 bars at each column's right edge, which tie the bottom plates up.
set sheet_right [expr {$cascode_cap_left - 1.0}]
set sheet_top [expr {$band - 0.5}]
# Over RL and the OUTS run the sheet stops short, to keep VG off OUTS.
rect m4 [expr {$cap_left + 2.5}] $vg_strap_low [expr {$ring_right + 1.0}] $sheet_top
rect m4 [expr {$cap_left + 2.5}] [expr {$pad_high + 0.5}] $sheet_right $sheet_top
proc plate_tab {centre} {
    global sheet_top band
    rect m4 [expr {$centre - 15.0}] $sheet_top [expr {$centre + 14.0}] [expr {$band + 0.5}]
}
for {set k 0} {$k < $gate_cap_columns} {incr k} {
    plate_tab [expr {$cap_left + $cap_width / 2.0 + $k * $cap_pitch}]
}
set vcas_riser_left [expr {$cascode_cap_left + 0.5}]
rect m3 [expr {$left_replica + 0.1}] $vcas_run_low [expr {$vcas_riser_left + 6.0}] $vcas_run_high
rect m3 $vcas_pin_x [expr {$vss_bar_high + 0.4}] [expr {$vcas_riser_left + 6.0}] $vcas_run_high
# The riser stops 1.3 um under the capacitors' plates, the kit's spacing from a MIM to other metal 3.
rect m3 $vcas_riser_left $vcas_run_low [expr {$vcas_riser_left + 6.0}] [expr {$band - 1.0}]
rect m4 $vcas_riser_left [expr {$band - 4.0}] [expr {$cap_right - 1.5}] $sheet_top
plate_tab [expr {$cascode_cap_left + $cap_width / 2.0}]
via via3 [expr {$vcas_riser_left + 0.2}] [expr {$band - 3.8}] [expr {$vcas_riser_left + 5.8}] [expr {$band - 1.3}]

# VSS
# The capacitor plane comes down on a wide metal-3 strap beside the ring to the VSS bar on the bottom edge, and ties into the ring's left side through via arrays beside M1.
# A second strap down the left edge gives the top level VSS on that side.
set vss_strap_left [expr {$ring_left - $plane_strap - 0.4}]
rect m3 $vss_strap_left $cell_bottom -1.5 [expr {$band + 1.0}]
rect m3 $cap_left $cell_bottom [expr {$cap_left + 2.0}] [expr {$band + 1.0}]
rect m3 $cap_left $cell_bottom [expr {$right_replica + $replica}] $vss_bar_high
rect m2 -3.0 [expr {$ring_bottom + 0.6}] -1.5 [expr {$ring_top - 0.6}]
via via1 -2.9 [expr {$ring_bottom + 0.7}] -2.3 [expr {$ring_top - 0.7}]
via via2 -2.1 [expr {$ring_bottom + 0.7}] -1.6 [expr {$ring_top - 0.7}]

foreach one $vias {
    lassign $one type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# PORTS
tag RFIN metal2 [expr {$mid - 0.5}] $cell_bottom [expr {$mid + 0.5}] [expr {$cell_bottom + 0.5}]
tag VSS metal3 [expr {$vss_strap_left + 1.0}] $cell_bottom [expr {$vss_strap_left + 2.0}] [expr {$cell_bottom + 0.5}]
tag VSS metal3 $cap_left [expr {$band - 10.0}] [expr {$cap_left + 0.5}] [expr {$band - 9.0}]
tag IREP metal2 [expr {$irep_pin_x - 0.5}] $cell_bottom [expr {$irep_pin_x + 0.5}] [expr {$cell_bottom + 0.5}]
tag VCAS metal3 $vcas_pin_x $cell_bottom [expr {$vcas_pin_x + 1.2}] [expr {$cell_bottom + 0.5}]
tag OUTS metal2 [expr {$cell_right - 1.0}] $outs_run_low $cell_right [expr {$pad_low + 2.0}]
tag VDD metal2 [expr {$cell_right - 1.0}] [expr {$pad_high - 2.0}] $cell_right $pad_high
tag GAIN metal2 [expr {$cell_right - 1.0}] [expr {$gain_y - 0.5}] $cell_right [expr {$gain_y + 0.5}]
tag D1 metal2 $mid [expr {$d1_y - $d1_bar / 2.0}] [expr {$mid + 1.0}] [expr {$d1_y + $d1_bar / 2.0}] 0

select top cell
lassign [box values] x1 y1 x2 y2
puts "CELL [expr {($x2 - $x1) / 200.0}] um x [expr {($y2 - $y1) / 200.0}] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
