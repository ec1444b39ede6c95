# a second source would place every instance twice, so a drawn cell is left as it is
if {[info exists ::kumux_pins(kumux_buffer)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

kumux_require kumux_buffer {kumux_error_amp kumux_output_stage}

load kumux_buffer -silent
set kumux_buffer_units [units]
units microns
select clear

# metal2 from a pin along its own x to a metal1 track, with the via on the track
proc kumux_buffer_drop {rect track} {
    lassign $rect layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    kumux_rect metal2 $x1 [expr {min($y1, $track - 0.3)}] $x2 [expr {max($y2, $track + 0.3)}]
    kumux_via1 $x $track
    return $x
}

lassign [kumux_cell_size kumux_output_stage] kumux_buffer_stage_width kumux_buffer_stage_height
lassign [kumux_cell_size kumux_error_amp] kumux_buffer_amp_width kumux_buffer_amp_height

# placement, vss strap room on the west and a routing channel over the output stage
set kumux_buffer_stage_x 5.0
set kumux_buffer_width [expr {$kumux_buffer_stage_x + $kumux_buffer_stage_width}]
set kumux_buffer_low_track [expr {$kumux_buffer_stage_height + 0.9}]
set kumux_buffer_high_track [expr {$kumux_buffer_stage_height + 2.0}]
set kumux_buffer_amp_y [expr {$kumux_buffer_stage_height + 3.0}]
set kumux_buffer_middle [expr {$kumux_buffer_stage_x + $kumux_buffer_stage_width / 2.0}]
set kumux_buffer_xen [expr {$kumux_buffer_middle - 1.0 - $kumux_buffer_amp_width}]
set kumux_buffer_xep [expr {$kumux_buffer_middle + 1.0}]
set kumux_buffer_amp_top [expr {$kumux_buffer_amp_y + $kumux_buffer_amp_height}]
set kumux_buffer_in_track [expr {$kumux_buffer_amp_top + 0.8}]
set kumux_buffer_fb_track [expr {$kumux_buffer_amp_top + 1.9}]
set kumux_buffer_height [expr {$kumux_buffer_amp_top + 2.8}]

kumux_place kumux_output_stage XOUT $kumux_buffer_stage_x 0
kumux_place kumux_error_amp XEN $kumux_buffer_xen $kumux_buffer_amp_y
kumux_place kumux_error_amp XEP $kumux_buffer_xep $kumux_buffer_amp_y

foreach kumux_buffer_name {gn pb gp out vdda_out vbn en fast vdda vss} {
    set kumux_buffer_stage($kumux_buffer_name) [kumux_subcell_pin kumux_output_stage $kumux_buffer_name \
        $kumux_buffer_stage_x 0]
}
foreach kumux_buffer_name {in fb bias out vdda vss} {
    set kumux_buffer_en($kumux_buffer_name) [kumux_subcell_pin kumux_error_amp $kumux_buffer_name \
        $kumux_buffer_xen $kumux_buffer_amp_y]
    set kumux_buffer_ep($kumux_buffer_name) [kumux_subcell_pin kumux_error_amp $kumux_buffer_name \
        $kumux_buffer_xep $kumux_buffer_amp_y]
}

# channel: gn and gp on the low track, pb on the high track
set kumux_buffer_xs {}
foreach kumux_buffer_shape [list $kumux_buffer_stage(gn) $kumux_buffer_en(out)] {
    lappend kumux_buffer_xs [kumux_buffer_drop $kumux_buffer_shape $kumux_buffer_low_track]
}
kumux_rect metal1 [expr {[lindex $kumux_buffer_xs 0] - 0.5}] [expr {$kumux_buffer_low_track - 0.3}] \
    [expr {[lindex $kumux_buffer_xs 1] + 0.5}] [expr {$kumux_buffer_low_track + 0.3}]

set kumux_buffer_xs {}
foreach kumux_buffer_shape [list $kumux_buffer_stage(gp) $kumux_buffer_ep(out)] {
    lappend kumux_buffer_xs [kumux_buffer_drop $kumux_buffer_shape $kumux_buffer_low_track]
}
kumux_rect metal1 [expr {[lindex $kumux_buffer_xs 0] - 0.5}] [expr {$kumux_buffer_low_track - 0.3}] \
    [expr {[lindex $kumux_buffer_xs 1] + 0.5}] [expr {$kumux_buffer_low_track + 0.3}]

set kumux_buffer_xs {}
foreach kumux_buffer_shape [list $kumux_buffer_stage(pb) $kumux_buffer_en(bias) $kumux_buffer_ep(bias)] {
    lappend kumux_buffer_xs [kumux_buffer_drop $kumux_buffer_shape $kumux_buffer_high_track]
}
set kumux_buffer_xs [lsort -real $kumux_buffer_xs]
kumux_rect metal1 [expr {[lindex $kumux_buffer_xs 0] - 0.5}] [expr {$kumux_buffer_high_track - 0.3}] \
    [expr {[lindex $kumux_buffer_xs end] + 0.5}] [expr {$kumux_buffer_high_track + 0.3}]

# in and fb, tapped halfway between the amplifiers
set kumux_buffer_pins [dict create]
foreach {kumux_buffer_name kumux_buffer_track} [list in $kumux_buffer_in_track fb $kumux_buffer_fb_track] {
    set kumux_buffer_west [kumux_buffer_drop $kumux_buffer_en($kumux_buffer_name) $kumux_buffer_track]
    set kumux_buffer_east [kumux_buffer_drop $kumux_buffer_ep($kumux_buffer_name) $kumux_buffer_track]
    kumux_rect metal1 [expr {$kumux_buffer_west - 0.5}] [expr {$kumux_buffer_track - 0.3}] \
        [expr {$kumux_buffer_east + 0.5}] [expr {$kumux_buffer_track + 0.3}]
    set kumux_buffer_x [expr {($kumux_buffer_west + $kumux_buffer_east) / 2.0}]
    kumux_buffer_drop [list metal2 [expr {$kumux_buffer_x - 0.5}] [expr {$kumux_buffer_height - 1.0}] \
        [expr {$kumux_buffer_x + 0.5}] $kumux_buffer_height] $kumux_buffer_track
    dict set kumux_buffer_pins $kumux_buffer_name [list metal2 [expr {$kumux_buffer_x - 0.5}] \
        [expr {$kumux_buffer_height - 1.0}] [expr {$kumux_buffer_x + 0.5}] $kumux_buffer_height]
}

# vss: west strap from the output stage strap up to the amplifier straps
set kumux_buffer_vss_top [lindex $kumux_buffer_en(vss) 4]
kumux_rect metal1 0 0 4.0 $kumux_buffer_vss_top
kumux_rect metal1 0 [lindex $kumux_buffer_en(vss) 2] [lindex $kumux_buffer_en(vss) 1] $kumux_buffer_vss_top
kumux_rect metal1 [lindex $kumux_buffer_en(vss) 3] [lindex $kumux_buffer_en(vss) 2] \
    [lindex $kumux_buffer_ep(vss) 1] [lindex $kumux_buffer_ep(vss) 4]

# vdda: east strap from the output stage strap up to the amplifier straps
set kumux_buffer_vdda_bottom [lindex $kumux_buffer_stage(vdda) 2]
set kumux_buffer_vdda_top [lindex $kumux_buffer_ep(vdda) 4]
kumux_rect metal1 [expr {$kumux_buffer_width - 4.0}] $kumux_buffer_vdda_bottom \
    $kumux_buffer_width $kumux_buffer_vdda_top
kumux_rect metal1 [lindex $kumux_buffer_en(vdda) 3] [lindex $kumux_buffer_en(vdda) 2] \
    $kumux_buffer_width $kumux_buffer_vdda_top

# pins
dict set kumux_buffer_pins out $kumux_buffer_stage(out)
dict set kumux_buffer_pins vdda_out $kumux_buffer_stage(vdda_out)
dict set kumux_buffer_pins vbn $kumux_buffer_stage(vbn)
dict set kumux_buffer_pins en $kumux_buffer_stage(en)
dict set kumux_buffer_pins fast $kumux_buffer_stage(fast)
dict set kumux_buffer_pins vdda [list metal1 [expr {$kumux_buffer_width - 4.0}] $kumux_buffer_vdda_bottom \
    $kumux_buffer_width $kumux_buffer_vdda_top]
dict set kumux_buffer_pins vss [list metal1 0 0 $kumux_buffer_width [lindex $kumux_buffer_stage(vss) 4]]
kumux_finish kumux_buffer $kumux_buffer_pins $kumux_buffer_units
