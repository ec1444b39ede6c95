# a second source would place every instance twice, so a drawn cell is left as it is
if {[info exists ::kumux_pins(kumux_core)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

kumux_require kumux_core {kumux_buffer kumux_bias}

load kumux_core -silent
set kumux_core_units [units]
units microns
select clear

lassign [kumux_cell_size kumux_buffer] kumux_core_buffer_width kumux_core_buffer_height
lassign [kumux_cell_size kumux_bias] kumux_core_bias_width kumux_core_bias_height

# bias slice between the buffers, with its vbn bus level with theirs
set kumux_core_gap 5.0
set kumux_core_bias_x [expr {$kumux_core_buffer_width + $kumux_core_gap}]
set kumux_core_ref_x [expr {$kumux_core_bias_x + $kumux_core_bias_width + $kumux_core_gap}]
set kumux_core_width [expr {$kumux_core_ref_x + $kumux_core_buffer_width}]
set kumux_core_height $kumux_core_buffer_height
proc kumux_core_middle {rect} {
    return [expr {([lindex $rect 2] + [lindex $rect 4]) / 2.0}]
}
set kumux_core_bias_y [expr {[kumux_core_middle [dict get $::kumux_pins(kumux_buffer) vbn]] - \
    [kumux_core_middle [dict get $::kumux_pins(kumux_bias) vbn]]}]

kumux_place kumux_buffer XSIG 0 0
kumux_place kumux_bias XBIAS $kumux_core_bias_x $kumux_core_bias_y
kumux_place kumux_buffer XREF $kumux_core_width 0 h

foreach kumux_core_name {in fb out vdda_out vbn en fast vdda vss} {
    set kumux_core_sig($kumux_core_name) [kumux_subcell_pin kumux_buffer $kumux_core_name 0 0]
    set kumux_core_ref($kumux_core_name) [kumux_subcell_pin kumux_buffer $kumux_core_name \
        $kumux_core_width 0 mirror]
}
foreach kumux_core_name {iref vbn en vdda vss} {
    set kumux_core_bias($kumux_core_name) [kumux_subcell_pin kumux_bias $kumux_core_name \
        $kumux_core_bias_x $kumux_core_bias_y]
}

# vbn straight across each gap, en with a jog on metal2 that mirrors on the east
lassign [lrange $kumux_core_bias(vbn) 1 end] kumux_core_west kumux_core_low kumux_core_east kumux_core_high
kumux_rect metal2 [lindex $kumux_core_sig(vbn) 1] $kumux_core_low [expr {$kumux_core_west + 1.0}] $kumux_core_high
kumux_rect metal2 [expr {$kumux_core_east - 1.0}] $kumux_core_low [lindex $kumux_core_ref(vbn) 3] $kumux_core_high
set kumux_core_vbn_y [kumux_core_middle $kumux_core_bias(vbn)]

set kumux_core_jog_west [expr {$kumux_core_buffer_width + 1.5}]
set kumux_core_jog_east [expr {$kumux_core_ref_x - 1.5}]
lassign [lrange $kumux_core_bias(en) 1 end] kumux_core_west kumux_core_low kumux_core_east kumux_core_high
set kumux_core_buffer_low [lindex $kumux_core_sig(en) 2]
set kumux_core_buffer_high [lindex $kumux_core_sig(en) 4]
kumux_rect metal2 [expr {$kumux_core_jog_west - 0.5}] $kumux_core_low [expr {$kumux_core_west + 1.0}] $kumux_core_high
kumux_rect metal2 [lindex $kumux_core_sig(en) 1] $kumux_core_buffer_low \
    [expr {$kumux_core_jog_west + 0.5}] $kumux_core_buffer_high
kumux_rect metal2 [expr {$kumux_core_east - 1.0}] $kumux_core_low [expr {$kumux_core_jog_east + 0.5}] $kumux_core_high
kumux_rect metal2 [expr {$kumux_core_jog_east - 0.5}] $kumux_core_buffer_low \
    [lindex $kumux_core_ref(en) 3] $kumux_core_buffer_high
kumux_rect metal2 [expr {$kumux_core_jog_east - 0.5}] $kumux_core_low \
    [expr {$kumux_core_jog_east + 0.5}] $kumux_core_buffer_high

# en, vbn and iref up to the channel side; vbn climbs over the en jog on metal1
kumux_rect metal2 [expr {$kumux_core_jog_west - 0.5}] $kumux_core_low \
    [expr {$kumux_core_jog_west + 0.5}] $kumux_core_height
set kumux_core_vbn_x [expr {$kumux_core_jog_west + 2.0}]
set kumux_core_vbn_turn [expr {$kumux_core_buffer_high + 1.5}]
kumux_rect metal1 [expr {$kumux_core_vbn_x - 0.5}] [expr {$kumux_core_vbn_y - 0.5}] \
    [expr {$kumux_core_vbn_x + 0.5}] [expr {$kumux_core_vbn_turn + 0.5}]
kumux_via1 $kumux_core_vbn_x $kumux_core_vbn_y
kumux_via1 $kumux_core_vbn_x $kumux_core_vbn_turn
kumux_rect metal2 [expr {$kumux_core_vbn_x - 0.5}] [expr {$kumux_core_vbn_turn - 0.5}] \
    [expr {$kumux_core_vbn_x + 0.5}] $kumux_core_height
kumux_rect metal2 {*}[lrange $kumux_core_bias(iref) 1 3] $kumux_core_height

# fast across the bias slice on metal3 and up to the channel side in the east gap
set kumux_core_fast_y [kumux_core_middle $kumux_core_sig(fast)]
set kumux_core_fast_x [expr {$kumux_core_ref_x - 3.5}]
kumux_rect metal3 [expr {[lindex $kumux_core_sig(fast) 1] + 0.2}] [expr {$kumux_core_fast_y - 0.3}] \
    [expr {[lindex $kumux_core_ref(fast) 3] - 0.2}] [expr {$kumux_core_fast_y + 0.3}]
foreach kumux_core_x [list [expr {[lindex $kumux_core_sig(fast) 1] + 0.5}] $kumux_core_fast_x \
        [expr {[lindex $kumux_core_ref(fast) 3] - 0.5}]] {
    kumux_via2 $kumux_core_x $kumux_core_fast_y
}
kumux_rect metal2 [expr {$kumux_core_fast_x - 0.5}] [expr {$kumux_core_fast_y - 0.5}] \
    [expr {$kumux_core_fast_x + 0.5}] $kumux_core_height

# vss: the buffers' south straps joined across the gaps, and the bias column below the slice
kumux_rect metal1 0 [lindex $kumux_core_sig(vss) 2] $kumux_core_width [lindex $kumux_core_sig(vss) 4]
kumux_rect metal1 $kumux_core_bias_x 0 [lindex $kumux_core_bias(vss) 3] [lindex $kumux_core_bias(vss) 4]

# vdda: one block between the buffers' east straps, up to the north edge, and the
# bias column above the slice
set kumux_core_vdda_bottom [lindex $kumux_core_sig(vdda) 2]
kumux_rect metal1 [lindex $kumux_core_sig(vdda) 1] $kumux_core_vdda_bottom \
    [lindex $kumux_core_ref(vdda) 3] [lindex $kumux_core_sig(vdda) 4]
kumux_rect metal1 [lindex $kumux_core_sig(vdda) 3] $kumux_core_vdda_bottom \
    [lindex $kumux_core_ref(vdda) 1] $kumux_core_height
kumux_rect metal1 $kumux_core_bias_x [lindex $kumux_core_bias(vdda) 2] \
    [lindex $kumux_core_bias(vdda) 3] $kumux_core_vdda_bottom

# pins
set kumux_core_pins [dict create \
    sense_sig $kumux_core_sig(in) \
    fb_sig $kumux_core_sig(fb) \
    out_sig $kumux_core_sig(out) \
    sense_ref $kumux_core_ref(in) \
    fb_ref $kumux_core_ref(fb) \
    out_ref $kumux_core_ref(out) \
    iref [list metal2 [lindex $kumux_core_bias(iref) 1] [expr {$kumux_core_height - 1.0}] \
        [lindex $kumux_core_bias(iref) 3] $kumux_core_height] \
    en [list metal2 [expr {$kumux_core_jog_west - 0.5}] [expr {$kumux_core_height - 1.0}] \
        [expr {$kumux_core_jog_west + 0.5}] $kumux_core_height] \
    fast [list metal2 [expr {$kumux_core_fast_x - 0.5}] [expr {$kumux_core_height - 1.0}] \
        [expr {$kumux_core_fast_x + 0.5}] $kumux_core_height] \
    vbn [list metal2 [expr {$kumux_core_vbn_x - 0.5}] [expr {$kumux_core_height - 1.0}] \
        [expr {$kumux_core_vbn_x + 0.5}] $kumux_core_height] \
    vdda [list metal1 [lindex $kumux_core_sig(vdda) 3] $kumux_core_vdda_bottom \
        [lindex $kumux_core_ref(vdda) 1] $kumux_core_height] \
    vdda_out_sig $kumux_core_sig(vdda_out) \
    vdda_out_ref $kumux_core_ref(vdda_out) \
    vss [list metal1 0 [lindex $kumux_core_sig(vss) 2] $kumux_core_width [lindex $kumux_core_sig(vss) 4]]]
kumux_finish kumux_core $kumux_core_pins $kumux_core_units
