# a second source in the same session would draw the cell again
if {[info exists ::kumux_pins(kumux_error_amp)]} return

proc kumux_error_amp_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc kumux_error_amp_rect {layer x0 y0 x1 y1} {
    set coordinates {}
    foreach value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend coordinates [kumux_error_amp_grid $value]um
    }
    box values {*}$coordinates
    paint $layer
}

proc kumux_error_amp_via1 {x y} {
    kumux_error_amp_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    kumux_error_amp_rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    kumux_error_amp_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc kumux_error_amp_mcon {x y} {
    kumux_error_amp_rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    kumux_error_amp_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc kumux_error_amp_tap {tap contact x0 y0 x1 y1} {
    kumux_error_amp_rect $tap $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        kumux_error_amp_rect li [expr {$x0 + 0.04}] [expr {$middle - 0.085}] [expr {$x1 - 0.04}] [expr {$middle + 0.085}]
        kumux_error_amp_rect $contact [expr {$x0 + 0.12}] [expr {$middle - 0.085}] [expr {$x1 - 0.12}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        kumux_error_amp_rect li [expr {$middle - 0.085}] [expr {$y0 + 0.04}] [expr {$middle + 0.085}] [expr {$y1 - 0.04}]
        kumux_error_amp_rect $contact [expr {$middle - 0.085}] [expr {$y0 + 0.12}] [expr {$middle + 0.085}] [expr {$y1 - 0.12}]
    }
}

# places a generated device with its diffusion centred on (x, y)
proc kumux_error_amp_device {device x y orientation args} {
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    set name ${device}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0} {
        set saved_units [units]
        units internal
        set name [magic::gencell_makecell sky130::$device {*}$args]
        units {*}$saved_units
    }

    set parent [cellname list self]
    load $name
    select top cell
    if {[string match *pfet* $device]} {
        select area pdiff
    } else {
        select area ndiff
    }
    lassign [select bbox] dx0 dy0 dx1 dy1
    select clear
    load $parent

    set centre_x [expr {($dx0 + $dx1) / 2.0}]
    set centre_y [expr {($dy0 + $dy1) / 2.0}]
    set origin_x [kumux_error_amp_grid [expr {$x - $centre_x}]]
    if {$orientation eq "v"} {
        set origin_y [kumux_error_amp_grid [expr {$y + $centre_y}]]
        getcell $name v child 0 0 parent ${origin_x}um ${origin_y}um
    } else {
        set origin_y [kumux_error_amp_grid [expr {$y - $centre_y}]]
        getcell $name child 0 0 parent ${origin_x}um ${origin_y}um
    }

    set width [expr {$dx1 - $dx0}]
    set height [expr {$dy1 - $dy0}]
    set fingers [dict get $parameters nf]
    set pitch [expr {($width - 0.29) / $fingers}]
    return [dict create left [expr {$x - $width / 2.0}] bottom [expr {$y - $height / 2.0}] \
        right [expr {$x + $width / 2.0}] top [expr {$y + $height / 2.0}] pitch $pitch]
}

proc kumux_error_amp_region {geometry i} {
    return [expr {[dict get $geometry left] + 0.145 + $i * [dict get $geometry pitch]}]
}

proc kumux_error_amp_finger {geometry k} {
    return [expr {[dict get $geometry left] + 0.145 + ($k + 0.5) * [dict get $geometry pitch]}]
}

proc kumux_error_amp_strip {geometry i y0 y1} {
    set x [kumux_error_amp_region $geometry $i]
    kumux_error_amp_rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc kumux_error_amp_label {name layer x0 y0 x1 y1 index} {
    kumux_error_amp_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    return [list $layer [kumux_error_amp_grid $x0] [kumux_error_amp_grid $y0] [kumux_error_amp_grid $x1] [kumux_error_amp_grid $y1]]
}

proc kumux_error_amp_draw {} {
    set saved_units [units]
    units microns
    load kumux_error_amp -silent
    box values 0 0 0 0

    set axis 16.6
    set width [expr {$axis + 24.2}]
    set row1_y 24.2
    set row2_y [expr {$row1_y - 6.6}]
    set height [expr {$row1_y + 9.0}]
    set strap_bottom [expr {$height - 3.0}]
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # supply straps and taps
    kumux_error_amp_rect nwell 0 [expr {$row1_y + 5.2}] $width $height
    kumux_error_amp_rect m1 0 $strap_bottom $width $height
    kumux_error_amp_tap nsd nsc 0.6 [expr {$height - 1.8}] [expr {$width - 0.6}] [expr {$height - 1.39}]
    kumux_error_amp_rect mcon 0.9 [expr {$height - 1.68}] [expr {$width - 0.9}] [expr {$height - 1.51}]
    kumux_error_amp_rect m1 0 0 $width 3.0
    kumux_error_amp_tap psd psc 0.6 1.3 [expr {$width - 0.6}] 1.71
    kumux_error_amp_rect mcon 0.9 1.42 [expr {$width - 0.9}] 1.59

    # input pair, ABBA in each row, row 2 mirrored so both rows face their gate tracks
    set pair_rows [list \
        [list $row1_y {} 1 {A B B A A B B A}] \
        [list $row2_y v -1 {B A A B B A A B}]]
    set gate_tracks [dict create \
        1,in [expr {$row1_y + 5.1}] 1,fb [expr {$row1_y + 4.1}] \
        -1,in [expr {$row2_y - 4.1}] -1,fb [expr {$row2_y - 5.1}]]
    foreach row $pair_rows {
        lassign $row y orientation side pattern
        set pair [kumux_error_amp_device $pfet $axis $y $orientation w 5 l 0.15 nf 18 guard 0]
        set edge [expr {$y + $side * 2.5}]
        set back [expr {$y - $side * 2.5}]
        set tracks [dict create tail [expr {$y - $side * 1.9}]]
        if {$side > 0} {
            dict set tracks d1 $y
            dict set tracks d2 [expr {$y + 1.9}]
        } else {
            dict set tracks d2 $y
            dict set tracks d1 [expr {$y - 1.9}]
        }
        set span_left [expr {[dict get $pair left] - 0.15}]
        set span_right [expr {[dict get $pair right] + 0.15}]

        # dummies at both ends, gate and both sides on tail
        set r0 [kumux_error_amp_region $pair 0]
        set r1 [kumux_error_amp_region $pair 1]
        set r17 [kumux_error_amp_region $pair 17]
        set r18 [kumux_error_amp_region $pair 18]
        kumux_error_amp_rect m1 [expr {$r0 - 0.115}] [expr {$back + $side * 0.1}] [expr {$r1 + 0.115}] [expr {$back - $side * 0.435}]
        kumux_error_amp_rect m1 [expr {$r17 - 0.115}] [expr {$edge - $side * 0.1}] [expr {$r18 + 0.115}] [expr {$edge + $side * 0.435}]

        # the back-side gate pads float and are below the metal1 area rule alone
        for {set k 2} {$k <= 16} {incr k 2} {
            set x [kumux_error_amp_finger $pair $k]
            kumux_error_amp_rect m1 [expr {$x - 0.145}] [expr {$back - $side * 0.205}] [expr {$x + 0.145}] [expr {$back - $side * 0.535}]
        }

        # tail and drain strips
        for {set i 1} {$i <= 17} {incr i 2} {
            kumux_error_amp_via1 [kumux_error_amp_region $pair $i] [dict get $tracks tail]
        }
        for {set unit 0} {$unit < 8} {incr unit} {
            set drain [expr {[lindex $pattern $unit] eq "A" ? "d1" : "d2"}]
            kumux_error_amp_via1 [kumux_error_amp_region $pair [expr {2 * $unit + 2}]] [dict get $tracks $drain]
        }
        kumux_error_amp_rect m2 [expr {$axis - 15.0}] [expr {[dict get $tracks tail] - 0.4}] [expr {$axis + 15.0}] [expr {[dict get $tracks tail] + 0.4}]
        set y1 [dict get $tracks d1]
        kumux_error_amp_rect m2 [expr {$axis - 6.25}] [expr {$y1 - 0.4}] $span_right [expr {$y1 + 0.4}]
        kumux_error_amp_via1 [expr {$axis - 6.0}] $y1
        set y2 [dict get $tracks d2]
        kumux_error_amp_rect m2 $span_left [expr {$y2 - 0.4}] [expr {$axis + 6.25}] [expr {$y2 + 0.4}]
        kumux_error_amp_via1 [expr {$axis + 6.0}] $y2

        # gate contacts alternate sides at L 0.15, so a poly bar joins each unit's
        # two fingers on the track side and one stub per unit reaches the track
        set in_y [dict get $gate_tracks $side,in]
        set fb_y [dict get $gate_tracks $side,fb]
        for {set unit 0} {$unit < 8} {incr unit} {
            set first [kumux_error_amp_finger $pair [expr {2 * $unit + 1}]]
            set second [kumux_error_amp_finger $pair [expr {2 * $unit + 2}]]
            kumux_error_amp_rect poly [expr {$first - 0.075}] [expr {$edge + $side * 0.13}] [expr {$second + 0.075}] [expr {$edge + $side * 0.485}]
            set track_y [expr {[lindex $pattern $unit] eq "A" ? $in_y : $fb_y}]
            kumux_error_amp_rect m1 [expr {$first - 0.13}] [expr {$edge + $side * 0.25}] [expr {$first + 0.13}] [expr {$track_y + $side * 0.16}]
            kumux_error_amp_via1 $first $track_y
        }
        kumux_error_amp_rect m2 [expr {$axis - 7.5}] [expr {$in_y - 0.3}] $span_right [expr {$in_y + 0.3}]
        kumux_error_amp_rect m2 $span_left [expr {$fb_y - 0.3}] [expr {$axis + 7.5}] [expr {$fb_y + 0.3}]
        kumux_error_amp_via1 [expr {$axis - 7.0}] $in_y
        kumux_error_amp_via1 [expr {$axis + 7.0}] $fb_y
    }

    # pair well and its guard ring on tail
    set ring_inner [expr {[dict get $pair right] - $axis + 0.4}]
    set ring_top [expr {$row1_y + 3.1}]
    set ring_bottom [expr {$row2_y - 3.1}]
    set ring_left [expr {$axis - $ring_inner - 0.41}]
    set ring_right [expr {$axis + $ring_inner + 0.41}]
    kumux_error_amp_rect nwell [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.59}] [expr {$ring_right + 0.18}] [expr {$ring_top + 0.59}]
    kumux_error_amp_tap nsd nsc $ring_left $ring_top $ring_right [expr {$ring_top + 0.41}]
    kumux_error_amp_tap nsd nsc $ring_left [expr {$ring_bottom - 0.41}] $ring_right $ring_bottom
    kumux_error_amp_tap nsd nsc $ring_left [expr {$ring_bottom - 0.41}] [expr {$ring_left + 0.41}] [expr {$ring_top + 0.41}]
    kumux_error_amp_tap nsd nsc [expr {$ring_right - 0.41}] [expr {$ring_bottom - 0.41}] $ring_right [expr {$ring_top + 0.41}]
    foreach x [list [expr {$ring_left + 0.205}] [expr {$ring_right - 0.205}]] {
        foreach y [list [expr {$row1_y - 1.9}] [expr {$row2_y + 1.9}]] {
            kumux_error_amp_mcon $x $y
            kumux_error_amp_via1 $x $y
        }
    }

    # in and fb come down the pair's outer sides, d1 and d2 the inner sides
    set in_top [dict get $gate_tracks 1,in]
    set fb_top [dict get $gate_tracks 1,fb]
    set in_bottom [dict get $gate_tracks -1,in]
    set fb_bottom [dict get $gate_tracks -1,fb]
    kumux_error_amp_rect m1 [expr {$axis - 7.25}] [expr {$in_bottom - 0.16}] [expr {$axis - 6.75}] [expr {$in_top + 0.16}]
    kumux_error_amp_via1 [expr {$axis - 7.0}] $in_bottom
    kumux_error_amp_rect m1 [expr {$axis + 6.75}] [expr {$fb_bottom - 0.16}] [expr {$axis + 7.25}] [expr {$fb_top + 0.16}]
    kumux_error_amp_via1 [expr {$axis + 7.0}] $fb_bottom
    set pins [dict create]
    dict set pins in [kumux_error_amp_label in metal2 [expr {$axis - 7.5}] [expr {$height - 1.0}] [expr {$axis - 6.5}] $height 1]
    kumux_error_amp_rect m2 [expr {$axis - 7.5}] [expr {$fb_top - 0.3}] [expr {$axis - 6.5}] $height
    dict set pins fb [kumux_error_amp_label fb metal2 [expr {$axis + 6.5}] [expr {$height - 1.0}] [expr {$axis + 7.5}] $height 2]
    kumux_error_amp_rect m2 [expr {$axis + 6.5}] [expr {$fb_top - 0.3}] [expr {$axis + 7.5}] $height

    # d1 runs as high as d2 so that both drains carry the same wire
    set drain_top [expr {$row1_y + 2.06}]
    kumux_error_amp_rect m1 [expr {$axis - 6.25}] 10.2 [expr {$axis - 5.75}] $drain_top
    kumux_error_amp_rect m1 [expr {$axis + 5.75}] 10.2 [expr {$axis + 6.25}] $drain_top

    # XMT as two halves of nf 10, one either side of the pair
    set tail_tracks [list [expr {$row1_y - 1.9}] [expr {$row2_y + 1.9}]]
    set tail_y [expr {$row1_y - 1.0}]
    set bias_y 11.5
    set bias_x {}
    foreach tail_x [list [expr {$axis - 11.695}] [expr {$axis + 11.695}]] {
        set tail [kumux_error_amp_device $pfet $tail_x $tail_y {} w 10 l 0.5 nf 10 guard 0 topc 0 botc 1]
        set top [dict get $tail top]
        set bottom [dict get $tail bottom]
        for {set i 0} {$i <= 10} {incr i 2} {
            kumux_error_amp_strip $tail $i [expr {$top - 0.1}] [expr {$strap_bottom + 0.1}]
        }
        for {set i 1} {$i <= 9} {incr i 2} {
            foreach y $tail_tracks {
                kumux_error_amp_via1 [kumux_error_amp_region $tail $i] $y
            }
        }
        kumux_error_amp_rect m1 [expr {[kumux_error_amp_finger $tail 0] - 0.23}] [expr {$bottom - 0.8}] \
            [expr {[kumux_error_amp_finger $tail 9] + 0.23}] [expr {$bottom - 0.205}]
        kumux_error_amp_rect m1 [expr {$tail_x - 0.25}] [expr {$bias_y - 0.2}] [expr {$tail_x + 0.25}] [expr {$bottom - 0.5}]
        kumux_error_amp_via1 $tail_x $bias_y
        kumux_error_amp_rect nwell [expr {[dict get $tail left] - 0.18}] [expr {$bottom - 0.18}] [expr {[dict get $tail right] + 0.18}] [expr {$row1_y + 5.4}]
        lappend bias_x $tail_x
    }
    set tail_right [dict get $tail right]
    kumux_error_amp_rect m2 [expr {[lindex $bias_x 0] - 0.5}] [expr {$bias_y - 0.3}] [expr {[lindex $bias_x 1] + 0.3}] [expr {$bias_y + 0.3}]
    dict set pins bias [kumux_error_amp_label bias metal2 [expr {[lindex $bias_x 0] - 0.5}] 0 [expr {[lindex $bias_x 0] + 0.5}] 1.0 4]
    kumux_error_amp_rect m2 [expr {[lindex $bias_x 0] - 0.5}] 0 [expr {[lindex $bias_x 0] + 0.5}] [expr {$bias_y + 0.3}]

    # nmos mirrors: dummy, XM5 XM3 XM5 on d1, XM6 XM4 XM6 on d2, dummy
    set mirror [kumux_error_amp_device $nfet $axis 6.6 {} w 6 l 0.5 nf 14 guard 0 topc 1 botc 0]
    set top [dict get $mirror top]
    set bottom [dict get $mirror bottom]
    set pad_bottom [expr {$top + 0.16}]
    set pad_top [expr {$top + 0.39}]
    foreach i {0 1 3 5 7 9 11 13 14} {
        kumux_error_amp_strip $mirror $i 2.9 [expr {$bottom + 0.1}]
    }
    set r0 [kumux_error_amp_region $mirror 0]
    set r14 [kumux_error_amp_region $mirror 14]
    kumux_error_amp_strip $mirror 0 [expr {$top - 0.1}] $pad_top
    kumux_error_amp_strip $mirror 14 [expr {$top - 0.1}] $pad_top
    kumux_error_amp_rect m1 [expr {$r0 - 0.115}] $pad_bottom [expr {[kumux_error_amp_finger $mirror 0] + 0.23}] $pad_top
    kumux_error_amp_rect m1 [expr {[kumux_error_amp_finger $mirror 13] - 0.23}] $pad_bottom [expr {$r14 + 0.115}] $pad_top
    kumux_error_amp_rect m1 [expr {[kumux_error_amp_finger $mirror 1] - 0.23}] $pad_bottom [expr {[kumux_error_amp_finger $mirror 6] + 0.23}] 10.7
    kumux_error_amp_rect m1 [expr {[kumux_error_amp_finger $mirror 7] - 0.23}] $pad_bottom [expr {[kumux_error_amp_finger $mirror 12] + 0.23}] 10.7
    kumux_error_amp_rect m1 [expr {$axis - 6.25}] 10.2 [kumux_error_amp_finger $mirror 1] 10.7
    kumux_error_amp_rect m1 [kumux_error_amp_finger $mirror 12] 10.2 [expr {$axis + 6.25}] 10.7

    # XM3 and XM4 drains reach up into their gate straps
    kumux_error_amp_strip $mirror 4 [expr {$top - 0.1}] [expr {$pad_bottom + 0.1}]
    kumux_error_amp_strip $mirror 10 [expr {$top - 0.1}] [expr {$pad_bottom + 0.1}]
    set d5_y 7.8
    set out_y 5.0
    foreach i {2 6} {
        kumux_error_amp_via1 [kumux_error_amp_region $mirror $i] $d5_y
    }
    foreach i {8 12} {
        kumux_error_amp_via1 [kumux_error_amp_region $mirror $i] $out_y
    }

    # pmos mirror XM7 XM8 XM8 XM7; its ends are d5, so the dummies get their own diffusion on vdda
    set load_x [expr {$tail_right + 3.355}]
    set load [kumux_error_amp_device $pfet $load_x [expr {$row1_y - 1.0}] {} w 12 l 0.35 nf 4 guard 0 topc 0 botc 1]
    set top [dict get $load top]
    set bottom [dict get $load bottom]
    foreach i {1 3} {
        kumux_error_amp_strip $load $i [expr {$top - 0.1}] [expr {$strap_bottom + 0.1}]
    }
    set r0 [kumux_error_amp_region $load 0]
    set r4 [kumux_error_amp_region $load 4]
    kumux_error_amp_rect m1 [expr {[kumux_error_amp_finger $load 0] - 0.2}] [expr {$bottom - 0.8}] \
        [expr {[kumux_error_amp_finger $load 3] + 0.2}] [expr {$bottom - 0.205}]
    kumux_error_amp_rect m1 [expr {$r0 - 0.115}] [expr {$bottom - 0.3}] [expr {$r0 + 0.3}] [expr {$bottom + 0.1}]
    kumux_error_amp_rect m1 [expr {$r4 - 0.3}] [expr {$bottom - 0.3}] [expr {$r4 + 0.115}] [expr {$bottom + 0.1}]
    set load_out_y [expr {$bottom + 3.0}]
    kumux_error_amp_via1 [kumux_error_amp_region $load 2] $load_out_y
    foreach dummy_x [list [expr {[dict get $load left] - 0.965}] [expr {[dict get $load right] + 0.965}]] {
        set dummy [kumux_error_amp_device $pfet $dummy_x [expr {$row1_y - 1.0}] {} w 12 l 0.35 nf 1 guard 0 topc 1 botc 0]
        kumux_error_amp_rect m1 [expr {[kumux_error_amp_region $dummy 0] - 0.115}] [expr {[dict get $dummy top] - 0.1}] \
            [expr {[kumux_error_amp_region $dummy 1] + 0.115}] [expr {$strap_bottom + 0.1}]
    }
    kumux_error_amp_rect nwell [expr {$tail_right}] [expr {$bottom - 0.6}] [expr {$dummy_x + 0.645}] [expr {$row1_y + 5.4}]

    # d5 and out between the mirrors
    set d5_x [kumux_error_amp_region $load 2]
    set out_x [expr {$dummy_x + 1.6}]
    kumux_error_amp_rect m2 [expr {[kumux_error_amp_region $mirror 2] - 0.3}] [expr {$d5_y - 0.4}] [expr {$d5_x + 0.3}] [expr {$d5_y + 0.4}]
    kumux_error_amp_via1 $d5_x $d5_y
    kumux_error_amp_rect m1 [expr {$d5_x - 0.25}] [expr {$d5_y - 0.2}] [expr {$d5_x + 0.25}] [expr {$bottom - 0.5}]
    kumux_error_amp_rect m2 [expr {[kumux_error_amp_region $mirror 8] - 0.3}] [expr {$out_y - 0.4}] [expr {$out_x + 0.5}] [expr {$out_y + 0.4}]
    kumux_error_amp_rect m2 [expr {$d5_x - 0.3}] [expr {$load_out_y - 0.4}] [expr {$out_x + 0.5}] [expr {$load_out_y + 0.4}]
    kumux_error_amp_rect m2 [expr {$out_x - 0.5}] 0 [expr {$out_x + 0.5}] [expr {$load_out_y + 0.4}]
    dict set pins out [kumux_error_amp_label out metal2 [expr {$out_x - 0.5}] 0 [expr {$out_x + 0.5}] 1.0 3]

    dict set pins vdda [kumux_error_amp_label vdda metal1 0 $strap_bottom $width $height 5]
    dict set pins vss [kumux_error_amp_label vss metal1 0 0 $width 3.0 6]
    set ::kumux_pins(kumux_error_amp) $pins

    select clear
    units {*}$saved_units
}

kumux_error_amp_draw
