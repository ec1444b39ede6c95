# a second source would place every instance twice, so a drawn cell is left as it is
if {[info exists ::kumux_pins(kumux_array)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

kumux_require kumux_array {kumux_channel kumux_bus_loads}

load kumux_array -silent
set kumux_array_units [units]
units microns
select clear

# via2 across a metal2 stub where it meets a metal3 line
proc kumux_array_via2 {x1 x2 y1 y2} {
    set middle [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(($x2 - $x1) / 2.0 - 0.05, 0.14)}]
    kumux_rect metal2 [expr {$middle - $half - 0.05}] [expr {$y1 + 0.05}] \
        [expr {$middle + $half + 0.05}] [expr {$y2 - 0.05}]
    kumux_rect via2 [expr {$middle - $half}] [expr {$y1 + 0.1}] [expr {$middle + $half}] [expr {$y2 - 0.1}]
}

# a rail carried sideways from the row's edge on the layer asked for, with a via1 just
# outside the edge where the rail is drawn on the other metal
proc kumux_array_rail {rect layer edge target} {
    lassign $rect rail x1 y1 x2 y2
    set step [expr {$target > $edge ? 1 : -1}]
    set start $edge
    if {$rail ne $layer} {
        kumux_rect $rail $edge $y1 [expr {$edge + $step * 0.7}] $y2
        kumux_via1 [expr {$edge + $step * 0.45}] [expr {($y1 + $y2) / 2.0}]
        set start [expr {$edge + $step * 0.29}]
    }
    kumux_rect $layer $start $y1 $target $y2
}

proc kumux_array_middle {rect} {
    return [expr {([lindex $rect 2] + [lindex $rect 4]) / 2.0}]
}

lassign [kumux_cell_size kumux_channel] kumux_array_pitch kumux_array_row_height
set kumux_array_load_width [lindex [kumux_cell_size kumux_bus_loads] 0]

# row, schematic order left to right, with the vss spine on the west
set kumux_array_channels {dummy_left 0 1 2 3 4 5 6 7 ref 8 9 10 11 12 13 14 15 dummy_right}
set kumux_array_row_x 2.0
set kumux_array_row_y 5.5
set kumux_array_row_end [expr {$kumux_array_row_x + [llength $kumux_array_channels] * $kumux_array_pitch}]
set kumux_array_row_top [expr {$kumux_array_row_y + $kumux_array_row_height}]

# metal3 lines below the row, from the row downwards
set kumux_array_tie {3.5 4.5}
set kumux_array_smp {2.0 3.0}
set kumux_array_wake {0.5 1.5}

# metal3 lines above the row, from the row upwards: name, width and gap to the next.
# the sense buses lie between vss lines, 1 um off them to keep their capacitance down
set kumux_array_level [expr {$kumux_array_row_top + 1.0}]
foreach {kumux_array_name kumux_array_width kumux_array_gap} {force_sig 2.0 0.5 force_ref 2.0 0.5 \
        shield_low 1.0 1.0 sense_sig 1.0 1.0 shield_middle 1.0 1.0 sense_ref 1.0 1.0 shield_high 1.0 0} {
    set kumux_array_line($kumux_array_name) [list $kumux_array_level [expr {$kumux_array_level + $kumux_array_width}]]
    set kumux_array_level [expr {$kumux_array_level + $kumux_array_width + $kumux_array_gap}]
}

# bus loads beyond the east end, vss and vbn brought to them on metal1 and metal2 columns
set kumux_array_vss_x [expr {$kumux_array_row_end + 2.0}]
set kumux_array_vbn_x [expr {$kumux_array_row_end + 4.0}]
set kumux_array_load_x [expr {$kumux_array_row_end + 6.0}]
set kumux_array_load_y [expr {$kumux_array_row_y + 1.0}]
set kumux_array_inner_riser [expr {$kumux_array_load_x + $kumux_array_load_width + 1.0}]
set kumux_array_outer_riser [expr {$kumux_array_load_x + $kumux_array_load_width + 2.5}]

# channels
set kumux_array_x $kumux_array_row_x
foreach kumux_array_channel $kumux_array_channels {
    if {[string is integer $kumux_array_channel]} {
        set kumux_array_name xch$kumux_array_channel
    } elseif {$kumux_array_channel eq "ref"} {
        set kumux_array_name xchref
    } else {
        set kumux_array_name x$kumux_array_channel
    }
    kumux_place kumux_channel $kumux_array_name $kumux_array_x $kumux_array_row_y
    set kumux_array_origin($kumux_array_channel) $kumux_array_x
    set kumux_array_x [expr {$kumux_array_x + $kumux_array_pitch}]
}
kumux_place kumux_bus_loads XLOADS $kumux_array_load_x $kumux_array_load_y

# buses and control lines
foreach kumux_array_name {force_sig force_ref} {
    kumux_rect metal3 $kumux_array_row_x [lindex $kumux_array_line($kumux_array_name) 0] \
        [expr {$kumux_array_outer_riser + 0.5}] [lindex $kumux_array_line($kumux_array_name) 1]
}
foreach kumux_array_name {sense_sig sense_ref} {
    kumux_rect metal3 $kumux_array_row_x [lindex $kumux_array_line($kumux_array_name) 0] \
        $kumux_array_row_end [lindex $kumux_array_line($kumux_array_name) 1]
}
foreach kumux_array_band [list $kumux_array_smp $kumux_array_wake] {
    kumux_rect metal3 $kumux_array_row_x [lindex $kumux_array_band 0] $kumux_array_row_end [lindex $kumux_array_band 1]
}

# vss spine on the west: the tie line, the shields and the row's vss rail
set kumux_array_spine [list metal2 0 [lindex $kumux_array_tie 0] 1.0 \
    [lindex $kumux_array_line(shield_high) 1]]
kumux_rect {*}$kumux_array_spine
foreach kumux_array_band [list $kumux_array_tie $kumux_array_line(shield_low) \
        $kumux_array_line(shield_middle) $kumux_array_line(shield_high)] {
    lassign $kumux_array_band kumux_array_low kumux_array_high
    kumux_rect metal3 0 $kumux_array_low $kumux_array_row_end $kumux_array_high
    kumux_array_via2 0 1.0 $kumux_array_low $kumux_array_high
}
set kumux_array_west(vss) [kumux_subcell_pin kumux_channel vss $kumux_array_row_x $kumux_array_row_y]
kumux_array_rail $kumux_array_west(vss) metal2 $kumux_array_row_x 0.5

# stubs up to the buses, the reference channel to the _ref pair
foreach kumux_array_channel $kumux_array_channels {
    set kumux_array_x $kumux_array_origin($kumux_array_channel)
    set kumux_array_side [expr {$kumux_array_channel eq "ref" ? "ref" : "sig"}]
    foreach kumux_array_pin_name {force sense} {
        lassign [kumux_subcell_pin kumux_channel $kumux_array_pin_name $kumux_array_x $kumux_array_row_y] \
            kumux_array_layer kumux_array_x1 kumux_array_y1 kumux_array_x2 kumux_array_y2
        lassign $kumux_array_line(${kumux_array_pin_name}_$kumux_array_side) kumux_array_low kumux_array_high
        kumux_rect metal2 $kumux_array_x1 $kumux_array_row_top $kumux_array_x2 $kumux_array_high
        kumux_array_via2 $kumux_array_x1 $kumux_array_x2 $kumux_array_low $kumux_array_high
    }
}

# stubs down to the control lines; the dummies' go to the tie line, the inputs and
# selects of the others to the bottom edge
set kumux_array_pins [dict create]
foreach kumux_array_channel $kumux_array_channels {
    set kumux_array_x $kumux_array_origin($kumux_array_channel)
    set kumux_array_suffix [expr {$kumux_array_channel eq "ref" ? "_ref" : $kumux_array_channel}]
    foreach kumux_array_pin_name {in smp sel en} {
        lassign [kumux_subcell_pin kumux_channel $kumux_array_pin_name $kumux_array_x $kumux_array_row_y] \
            kumux_array_layer kumux_array_x1 kumux_array_y1 kumux_array_x2 kumux_array_y2
        if {[string match dummy* $kumux_array_channel]} {
            set kumux_array_band $kumux_array_tie
        } elseif {$kumux_array_pin_name eq "smp"} {
            set kumux_array_band $kumux_array_smp
        } elseif {$kumux_array_pin_name eq "en"} {
            set kumux_array_band $kumux_array_wake
        } else {
            kumux_rect metal2 $kumux_array_x1 0 $kumux_array_x2 $kumux_array_row_y
            dict set kumux_array_pins $kumux_array_pin_name$kumux_array_suffix \
                [list metal2 $kumux_array_x1 0 $kumux_array_x2 0.5]
            continue
        }
        lassign $kumux_array_band kumux_array_low kumux_array_high
        kumux_rect metal2 $kumux_array_x1 $kumux_array_low $kumux_array_x2 $kumux_array_row_y
        kumux_array_via2 $kumux_array_x1 $kumux_array_x2 $kumux_array_low $kumux_array_high
    }
}

# bus loads: vss on metal1 and vbn on metal2, so the two routes cross without touching
set kumux_array_load(vss) [kumux_subcell_pin kumux_bus_loads vss $kumux_array_load_x $kumux_array_load_y]
set kumux_array_load(vbn) [kumux_subcell_pin kumux_bus_loads vbn $kumux_array_load_x $kumux_array_load_y]
set kumux_array_east(vss) [kumux_subcell_pin kumux_channel vss $kumux_array_row_x $kumux_array_row_y]
set kumux_array_east(vbn) [kumux_subcell_pin kumux_channel vbn $kumux_array_row_x $kumux_array_row_y]
foreach {kumux_array_name kumux_array_layer kumux_array_column} [list \
        vss metal1 $kumux_array_vss_x vbn metal2 $kumux_array_vbn_x] {
    set kumux_array_rail_y [kumux_array_middle $kumux_array_east($kumux_array_name)]
    set kumux_array_load_pin_y [kumux_array_middle $kumux_array_load($kumux_array_name)]
    kumux_array_rail $kumux_array_east($kumux_array_name) $kumux_array_layer $kumux_array_row_end \
        [expr {$kumux_array_column + 0.5}]
    kumux_rect $kumux_array_layer [expr {$kumux_array_column - 0.5}] \
        [expr {min($kumux_array_rail_y, $kumux_array_load_pin_y) - 0.5}] [expr {$kumux_array_column + 0.5}] \
        [expr {max($kumux_array_rail_y, $kumux_array_load_pin_y) + 0.5}]

    # the load's strap carried west to the column as if it were a rail
    set kumux_array_pad [list [lindex $kumux_array_load($kumux_array_name) 0] $kumux_array_load_x \
        [lindex $kumux_array_load($kumux_array_name) 2] [expr {$kumux_array_load_x + 1.0}] \
        [lindex $kumux_array_load($kumux_array_name) 4]]
    kumux_array_rail $kumux_array_pad $kumux_array_layer $kumux_array_load_x [expr {$kumux_array_column - 0.5}]
}

# force buses of the loads up to their lines, the lower one on the outer riser
set kumux_array_load(force_sig) [kumux_subcell_pin kumux_bus_loads force_sig $kumux_array_load_x $kumux_array_load_y]
set kumux_array_load(force_ref) [kumux_subcell_pin kumux_bus_loads force_ref $kumux_array_load_x $kumux_array_load_y]
set kumux_array_risers [list force_sig $kumux_array_inner_riser force_ref $kumux_array_outer_riser]
if {[lindex $kumux_array_load(force_sig) 2] < [lindex $kumux_array_load(force_ref) 2]} {
    set kumux_array_risers [list force_sig $kumux_array_outer_riser force_ref $kumux_array_inner_riser]
}
foreach {kumux_array_name kumux_array_riser} $kumux_array_risers {
    lassign $kumux_array_load($kumux_array_name) kumux_array_layer kumux_array_x1 kumux_array_y1 \
        kumux_array_x2 kumux_array_y2
    lassign $kumux_array_line($kumux_array_name) kumux_array_low kumux_array_high
    kumux_rect metal2 $kumux_array_x2 $kumux_array_y1 [expr {$kumux_array_riser + 0.5}] $kumux_array_y2
    kumux_rect metal2 [expr {$kumux_array_riser - 0.5}] $kumux_array_y1 [expr {$kumux_array_riser + 0.5}] \
        $kumux_array_high
    kumux_array_via2 [expr {$kumux_array_riser - 0.5}] [expr {$kumux_array_riser + 0.5}] \
        $kumux_array_low $kumux_array_high
}

# hold nodes, named here so that the flat extraction keeps the schematic's names
foreach kumux_array_channel $kumux_array_channels {
    if {[string match dummy* $kumux_array_channel]} continue
    set kumux_array_suffix [expr {$kumux_array_channel eq "ref" ? "_ref" : $kumux_array_channel}]
    set kumux_array_shape [kumux_subcell_pin kumux_channel hold $kumux_array_origin($kumux_array_channel) \
        $kumux_array_row_y]
    kumux_rect {*}$kumux_array_shape
    label hold$kumux_array_suffix center [lindex $kumux_array_shape 0]
}

# pins
foreach kumux_array_name {force_sig force_ref sense_sig sense_ref} {
    lassign $kumux_array_line($kumux_array_name) kumux_array_low kumux_array_high
    dict set kumux_array_pins $kumux_array_name \
        [list metal3 $kumux_array_row_x $kumux_array_low $kumux_array_row_end $kumux_array_high]
}
dict set kumux_array_pins smp [list metal3 $kumux_array_row_x [lindex $kumux_array_smp 0] \
    $kumux_array_row_end [lindex $kumux_array_smp 1]]
dict set kumux_array_pins wake [list metal3 $kumux_array_row_x [lindex $kumux_array_wake 0] \
    $kumux_array_row_end [lindex $kumux_array_wake 1]]
lassign [kumux_subcell_pin kumux_channel vdda $kumux_array_row_x $kumux_array_row_y] \
    kumux_array_layer kumux_array_x1 kumux_array_y1 kumux_array_x2 kumux_array_y2
dict set kumux_array_pins vdda [list $kumux_array_layer $kumux_array_row_x $kumux_array_y1 \
    [expr {$kumux_array_row_x + 1.0}] $kumux_array_y2]
lassign $kumux_array_east(vbn) kumux_array_layer kumux_array_x1 kumux_array_y1 kumux_array_x2 kumux_array_y2
dict set kumux_array_pins vbn [list $kumux_array_layer [expr {$kumux_array_row_end - 1.0}] $kumux_array_y1 \
    $kumux_array_row_end $kumux_array_y2]
dict set kumux_array_pins vss $kumux_array_spine
kumux_finish kumux_array $kumux_array_pins $kumux_array_units
