# a second source in the same session would draw the cell again
if {[info exists ::kumux_pins(kumux_bus_loads)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

load kumux_bus_loads -silent
set kumux_bus_loads_units [units]
units microns
select clear

# both loads share one 42-finger device: a dummy finger at each end and 40 unit fingers
# of W/L 4/1 between them, each drain strip shared by two fingers of the same load
set kumux_bus_loads_fingers 42
set kumux_bus_loads_pitch 1.29
set kumux_bus_loads_width 57.0
set kumux_bus_loads_height 7.4
set kumux_bus_loads_x 28.5
set kumux_bus_loads_y 3.4

kumux_generated XLOAD sky130_fd_pr__nfet_01v8 $kumux_bus_loads_x $kumux_bus_loads_y \
    w 4 l 1 nf $kumux_bus_loads_fingers topc 1 botc 0 guard 1 viagb 100

proc kumux_bus_loads_strip {j} {
    global kumux_bus_loads_x kumux_bus_loads_pitch kumux_bus_loads_fingers
    return [expr {$kumux_bus_loads_x + ($j - $kumux_bus_loads_fingers / 2.0) * $kumux_bus_loads_pitch}]
}

# device edges as the generator draws them with the gate contacts on top
set kumux_bus_loads_diff_bottom [expr {$kumux_bus_loads_y - 2.155}]
set kumux_bus_loads_diff_top [expr {$kumux_bus_loads_y + 1.845}]
set kumux_bus_loads_pad_bottom [expr {$kumux_bus_loads_y + 2.005}]
set kumux_bus_loads_pad_top [expr {$kumux_bus_loads_y + 2.235}]

# supply straps; the guard ring's metal1 lies inside the vss strap
set kumux_bus_loads_vss [list metal1 0 0 $kumux_bus_loads_width 1.0]
set kumux_bus_loads_vbn [list metal1 0 6.4 $kumux_bus_loads_width $kumux_bus_loads_height]
set kumux_bus_loads_sig [list metal2 0 1.55 $kumux_bus_loads_width 2.55]
set kumux_bus_loads_ref [list metal2 0 3.6 $kumux_bus_loads_width 4.6]

# sources down to the vss strap: every odd strip and both outer strips
for {set j 0} {$j <= $kumux_bus_loads_fingers} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == $kumux_bus_loads_fingers} {
        set x [kumux_bus_loads_strip $j]
        kumux_rect metal1 [expr {$x - 0.115}] 0.9 [expr {$x + 0.115}] [expr {$kumux_bus_loads_diff_bottom + 0.1}]
    }
}

# drains in ABBA order, so both loads share one centroid
for {set slot 1} {$slot <= 20} {incr slot} {
    set x [kumux_bus_loads_strip [expr {2 * $slot}]]
    if {$slot % 4 < 2} {
        kumux_via1 $x 2.05
    } else {
        kumux_via1 $x 4.1
    }
}

# unit gates on one bar up to vbn
set kumux_bus_loads_first [expr {[kumux_bus_loads_strip 1] + 0.165}]
set kumux_bus_loads_last [expr {[kumux_bus_loads_strip [expr {$kumux_bus_loads_fingers - 1}]] - 0.165}]
kumux_rect metal1 $kumux_bus_loads_first $kumux_bus_loads_pad_bottom $kumux_bus_loads_last 6.5

# dummy gates onto their outer strips, so the dummies sit wholly on vss
set kumux_bus_loads_left [kumux_bus_loads_strip 0]
set kumux_bus_loads_right [kumux_bus_loads_strip $kumux_bus_loads_fingers]
kumux_rect metal1 [expr {$kumux_bus_loads_left - 0.115}] [expr {$kumux_bus_loads_diff_top - 0.2}] \
    [expr {$kumux_bus_loads_left + 0.6}] $kumux_bus_loads_pad_top
kumux_rect metal1 [expr {$kumux_bus_loads_right - 0.6}] [expr {$kumux_bus_loads_diff_top - 0.2}] \
    [expr {$kumux_bus_loads_right + 0.115}] $kumux_bus_loads_pad_top

# pins
set kumux_bus_loads_pins [dict create \
    force_sig $kumux_bus_loads_sig \
    force_ref $kumux_bus_loads_ref \
    vbn $kumux_bus_loads_vbn \
    vss $kumux_bus_loads_vss]
kumux_finish kumux_bus_loads $kumux_bus_loads_pins $kumux_bus_loads_units
