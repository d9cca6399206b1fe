# SIZES
set finger_width 5.0
set finger_length 0.15
set main_fingers 64
set replica_fingers 4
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
set outs_lead 1.0
set d1_bar 0.5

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
set cap_pitch [expr {$mim_side + 3.06}]
set cap_width [expr {$mim_side + 1.86}]

set output build/gds/cg_stage.gds
set vias {}

proc grid {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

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
nfet_cell cg_stage_input $main_fingers +$contact_cover -$contact_cover
nfet_cell cg_stage_cascode $main_fingers -$contact_cover +$contact_cover
nfet_cell cg_stage_replica $replica_fingers -$contact_cover +$contact_cover
nfet_cell cg_stage_dummy $dummy_fingers 100 100

load cg_stage_load
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list w $load_width l $load_length nx [expr {$load_strips + 2}] guard 0]]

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
# Row A holds M1 and its replica M3, row B above it M2 and M4, each between two dummies.
set dummy [device_width $dummy_fingers]
set vg_left [expr {$dummy + 0.3}]
set vcas_left [expr {$dummy + 1.0}]
set main_left [expr {$dummy + 1.7}]
set main_right [expr {$main_left + [device_width $main_fingers]}]
set replica_left [expr {$main_right + 1.0}]
set replica_right [expr {$replica_left + [device_width $replica_fingers]}]
set irep_left [expr {$replica_right + 0.3}]
set dummy_left [expr {$replica_right + 1.0}]
set dummy_right [expr {$dummy_left + $dummy}]
set row_a 0.0
set row_b [expr {2 * ($half + 1.16) + 0.3}]

proc island {cell left fingers y lower} {
    global pitch inset half
    place $cell [expr {$left + [device_width $fingers] / 2.0}] $y
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$left + $inset + $k * $pitch}]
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

proc gate_bus {left right y} {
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
}
island cg_stage_input $main_left $main_fingers $row_a 1
island cg_stage_replica $replica_left $replica_fingers $row_a 0
island cg_stage_cascode $main_left $main_fingers $row_b 0
island cg_stage_replica $replica_left $replica_fingers $row_b 0

set gate_last [expr {$main_right - 0.27}]
gate_bus $vg_left $gate_last $row_a
gate_bus [expr {$replica_left + 0.27}] [expr {$irep_left + 0.4}] $row_a
gate_bus $vcas_left [expr {$replica_right - 0.27}] $row_b

# RING
set ring_bottom [expr {$row_a - $half - 2.21}]
set ring_top [expr {$row_b + $half + 2.21}]
set ring_right [expr {$dummy_right + 1.1}]
rect psd -1.1 $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
rect psd -1.1 [expr {$ring_top - 0.6}] $ring_right $ring_top
rect psd -1.1 $ring_bottom -0.5 $ring_top
rect psd [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
rect li -1.0 [expr {$ring_bottom + 0.1}] [expr {$ring_right - 0.1}] [expr {$ring_bottom + 0.5}]
rect li -1.0 [expr {$ring_top - 0.5}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.1}]
rect li -1.0 [expr {$ring_bottom + 0.1}] -0.6 [expr {$ring_top - 0.1}]
rect li [expr {$ring_right - 0.5}] [expr {$ring_bottom + 0.1}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.1}]
rect psc -0.885 [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$ring_bottom + 0.385}]
rect psc -0.885 [expr {$ring_top - 0.385}] [expr {$ring_right - 0.215}] [expr {$ring_top - 0.215}]
rect psc -0.885 [expr {$ring_bottom + 0.215}] -0.715 [expr {$ring_top - 0.215}]
rect psc [expr {$ring_right - 0.385}] [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$ring_top - 0.215}]
# The top side stays on local interconnect so that the bias lines cross it on metal 1.
set m1_top [expr {$ring_top - 0.05}]
rect m1 -1.05 [expr {$ring_bottom + 0.05}] [expr {$ring_right - 0.05}] [expr {$ring_bottom + 0.55}]
rect m1 -1.05 [expr {$ring_bottom + 0.05}] -0.55 $m1_top
rect m1 [expr {$ring_right - 0.55}] [expr {$ring_bottom + 0.05}] [expr {$ring_right - 0.05}] $m1_top
rect mcon -0.885 [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$ring_bottom + 0.385}]
rect mcon -0.885 [expr {$ring_bottom + 0.215}] -0.715 [expr {$m1_top - 0.5}]
rect mcon [expr {$ring_right - 0.385}] [expr {$ring_bottom + 0.215}] [expr {$ring_right - 0.215}] [expr {$m1_top - 0.5}]

# LOAD
set load_x [expr {-1.1 - 1.5 - (($load_strips + 2) * $load_pitch - 0.48) / 2.0}]
set load_y [expr {$row_b + 0.25 + $load_body + 2.1}]
place cg_stage_load $load_x $load_y
set pad_low [expr {$load_y - $load_body - 2.1}]
set pad_high [expr {$load_y + $load_body + 2.1}]
set cell_left [expr {$load_x - (($load_strips + 2) * $load_pitch - 0.48) / 2.0 - 0.5}]
for {set k 0} {$k < $load_strips + 2} {incr k} {
    set x [expr {$load_x + ($k - ($load_strips + 1) / 2.0) * $load_pitch}]
    set strip($k) $x
    if {$k == 0 || $k == $load_strips + 1} {
        rect m1 [expr {$x - $load_pad}] [expr {$ring_bottom + 0.05}] [expr {$x + $load_pad}] $pad_high
    } else {
        via via1 [expr {$x - $load_pad + 0.145}] [expr {$pad_low + 0.1}] [expr {$x + $load_pad - 0.145}] [expr {$pad_low + 1.945}]
        via via1 [expr {$x - $load_pad + 0.145}] [expr {$pad_high - 1.945}] [expr {$x + $load_pad - 0.145}] [expr {$pad_high - 0.1}]
    }
}
rect m1 $strip(0) [expr {$ring_bottom + 0.05}] -0.55 [expr {$ring_bottom + 0.55}]
set vdd_right [expr {$strip($load_strips) + $load_pad}]
rect m2 $cell_left [expr {$pad_high - 2.105}] $vdd_right [expr {$pad_high + 0.06}]

# RF PATH
# RFIN and OUTS run along the outer edges of their rows over their own vias only. D1 runs as one metal-2 strap a column straight up from M1's drain to M2's source, tied by one thin bar between the gate bars.
set mid [expr {($main_left + $main_right) / 2.0}]
set reach [expr {$via_reach + 0.21}]
rect m2 $main_left [expr {$row_a - $half + 0.09}] $main_right [expr {$row_a - $half + $reach}]
rect m2 [expr {$mid - $rfin_lead / 2.0}] [expr {$ring_bottom - 1.0}] [expr {$mid + $rfin_lead / 2.0}] [expr {$row_a - $half + 0.09}]
for {set k 0} {$k <= $main_fingers} {incr k 2} {
    set x [expr {$main_left + $inset + $k * $pitch}]
    rect m2 [expr {$x - 0.19}] [expr {$row_a + $half - $reach}] [expr {$x + 0.19}] [expr {$row_b - $half + $reach}]
}
set d1_y [expr {($row_a + $row_b) / 2.0}]
rect m2 $main_left [expr {$d1_y - $d1_bar / 2.0}] $main_right [expr {$d1_y + $d1_bar / 2.0}]
set outs_x [expr {$strip($load_strips) + $load_pad}]
rect m2 $main_left [expr {$row_b + $half - $reach}] $main_right [expr {$row_b + $half - 0.09}]
rect m2 [expr {$strip(1) - $load_pad}] [expr {$row_b + 0.19}] $outs_x [expr {$row_b + $half - 0.09}]
rect m2 $outs_x [expr {$row_b + $half - 0.09 - $outs_lead}] $main_left [expr {$row_b + $half - 0.09}]

# REPLICA
set dummy_right_x [expr {$dummy_left + $dummy / 2.0}]
rect m2 $replica_left [expr {$row_a - $half + 0.09}] [expr {$dummy_right - 0.2}] [expr {$row_a - 0.19}]
via via1 [expr {$dummy_right_x - 0.4}] [expr {$row_a - $half + 0.3}] [expr {$dummy_right_x + 0.4}] [expr {$row_a - 0.4}]
rect m2 $replica_left [expr {$row_a + 0.19}] $replica_right [expr {$row_b - 0.19}]
rect m2 $replica_left [expr {$row_b + 0.19}] [expr {$irep_left + 0.4}] [expr {$row_b + $half - 0.09}]
via via1 [expr {$irep_left + 0.07}] [expr {$row_b + 0.5}] [expr {$irep_left + 0.33}] [expr {$row_b + $half - 0.4}]

# FILTER AND BIAS LINES
set irep_run [expr {$ring_top + 0.3}]
set filter_x [expr {$ring_right + 1.0 + $filter_width / 2.0}]
set filter_y [expr {$irep_run + $filter_body + 2.13}]
place cg_stage_filter $filter_x $filter_y
set filter_top [expr {$filter_y + $filter_body + 2.13}]
set filter_pad [expr {$filter_y + $filter_body + 0.025}]
rect m1 $irep_left [expr {$row_a - $half - 1.16}] [expr {$irep_left + 0.4}] [expr {$irep_run + 0.4}]
rect m1 $irep_left $irep_run [expr {$filter_x + 0.295}] [expr {$irep_run + 0.4}]

set vg_run $filter_pad
set vcas_run [expr {$pad_high - 2.5}]
set stack [expr {$pad_high + 0.5}]
set band [expr {$stack + 4.0}]
rect m1 $vg_left [expr {$row_a - $half - 1.16}] [expr {$vg_left + 0.4}] [expr {$stack + 0.7}]
rect m1 $vcas_left [expr {$row_b - $half - 1.16}] [expr {$vcas_left + 0.4}] [expr {$vcas_run + 0.8}]
rect m2 $vg_left $vg_run [expr {$filter_x + 0.295}] [expr {$filter_top - 0.025}]
via via1 [expr {$vg_left + 0.07}] [expr {$vg_run + 0.1}] [expr {$vg_left + 0.33}] [expr {$filter_top - 0.125}]
via via1 [expr {$filter_x - 0.13}] [expr {$vg_run + 0.1}] [expr {$filter_x + 0.13}] [expr {$filter_top - 0.125}]

# CAPACITORS
# Both arrays sit above the rows and the load, over the bias lines only, on one metal 3 plane at VSS.
set cap_left $cell_left
set gate_cap_width [expr {($gate_cap_columns - 1) * $cap_pitch + $cap_width}]
set cascode_cap_width [expr {($cascode_cap_columns - 1) * $cap_pitch + $cap_width}]
set cap_height [expr {$cap_rows * ($mim_side + 1.0) + ($cap_rows - 1) * 1.2}]
set cascode_cap_left [expr {$cap_left + $gate_cap_width + 1.2}]
set cap_right [expr {$cascode_cap_left + $cascode_cap_width}]
place cg_stage_gate_cap [expr {$cap_left + $gate_cap_width / 2.0}] [expr {$band + $cap_height / 2.0}]
place cg_stage_cascode_cap [expr {$cascode_cap_left + $cascode_cap_width / 2.0}] [expr {$band + $cap_height / 2.0}]
rect m3 $cap_left [expr {$band + 0.6}] $cap_right [expr {$band + $cap_height - 0.6}]

proc top_plate_bar {left columns} {
    global cap_pitch mim_side band
    set first [expr {$left + $mim_side / 2.0 + 0.2}]
    set last [expr {$first + ($columns - 1) * $cap_pitch}]
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {$first + $k * $cap_pitch}]
        rect m4 [expr {$x - 0.26}] [expr {$band - 1.3}] [expr {$x + 0.26}] [expr {$band + 0.1}]
    }
    return [list $first $last]
}
lassign [top_plate_bar $cap_left $gate_cap_columns] first last
set x [expr {$vg_left + 0.8}]
rect m4 [expr {min($first, $x) - 0.26}] [expr {$band - 1.3}] [expr {max($last, $x + 0.6) + 0.26}] [expr {$band - 0.6}]
rect m2 $vg_left [expr {$stack - 0.1}] [expr {$x + 0.7}] [expr {$stack + 0.7}]
via via1 [expr {$vg_left + 0.07}] $stack [expr {$vg_left + 0.33}] [expr {$stack + 0.6}]
rect m3 [expr {$x - 0.05}] [expr {$stack - 0.05}] [expr {$x + 0.65}] [expr {$band - 0.65}]
via via2 $x $stack [expr {$x + 0.6}] [expr {$stack + 0.6}]
via via3 $x [expr {$band - 1.25}] [expr {$x + 0.6}] [expr {$band - 0.65}]

lassign [top_plate_bar $cascode_cap_left $cascode_cap_columns] first last
set x [expr {$first + 1.0}]
rect m4 [expr {$first - 0.26}] [expr {$band - 1.3}] [expr {$x + 0.86}] [expr {$band - 0.6}]
rect m2 $vcas_left $vcas_run [expr {$x + 0.65}] [expr {$vcas_run + 0.8}]
via via1 [expr {$vcas_left + 0.07}] [expr {$vcas_run + 0.1}] [expr {$vcas_left + 0.33}] [expr {$vcas_run + 0.7}]
rect m3 [expr {$x - 0.05}] [expr {$vcas_run + 0.05}] [expr {$x + 0.65}] [expr {$band - 0.65}]
via via2 $x [expr {$vcas_run + 0.1}] [expr {$x + 0.6}] [expr {$vcas_run + 0.7}]
via via3 $x [expr {$band - 1.25}] [expr {$x + 0.6}] [expr {$band - 0.65}]

set x $strip([expr {$load_strips + 1}])
rect m1 [expr {$x - $load_pad}] $pad_high [expr {$x + $load_pad}] [expr {$stack + 0.7}]
via via1 [expr {$x - 2.0}] $stack [expr {$x - 0.2}] [expr {$stack + 0.6}]
rect m2 [expr {$x - 2.05}] [expr {$stack - 0.05}] [expr {$x + 2.05}] [expr {$stack + 1.9}]
rect m3 [expr {$x + 0.15}] [expr {$stack + 1.15}] [expr {$x + 2.05}] [expr {$band + 1.0}]
via via2 [expr {$x + 0.2}] [expr {$stack + 1.2}] [expr {$x + 2.0}] [expr {$stack + 1.8}]

foreach one $vias {
    lassign $one type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# PORTS
tag VDD metal2 $cell_left [expr {$pad_high - 2.0}] [expr {$cell_left + 1.0}] $pad_high
tag VSS metal1 $mid [expr {$ring_bottom + 0.1}] [expr {$mid + 1.0}] [expr {$ring_bottom + 0.5}]
tag RFIN metal2 [expr {$mid - 0.5}] [expr {$ring_bottom - 1.0}] [expr {$mid + 0.5}] [expr {$ring_bottom - 0.5}]
tag IREP metal1 [expr {$filter_x - 1.0}] $irep_run $filter_x [expr {$irep_run + 0.4}]
tag VCAS metal2 [expr {$vcas_left + 2.0}] $vcas_run [expr {$vcas_left + 3.0}] [expr {$vcas_run + 0.8}]
tag OUTS metal2 [expr {$strip(1) - 2.5}] [expr {$row_b + 0.5}] [expr {$strip(1) - 1.5}] [expr {$row_b + 2.0}]
tag D1 metal2 $mid [expr {$d1_y - $d1_bar / 2.0}] [expr {$mid + 1.0}] [expr {$d1_y + $d1_bar / 2.0}] 0

select top cell
lassign [box values] x1 y1 x2 y2
puts "CELL [expr {($x2 - $x1) / 200.0}] um x [expr {($y2 - $y1) / 200.0}] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
