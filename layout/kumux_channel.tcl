# a second source in the same session would draw the cell again
if {[info exists ::kumux_pins(kumux_channel)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

load kumux_channel -silent
set kumux_channel_units [units]
units microns
select clear

# transistor from the kit generator, with the geometry that the wiring below needs; gates
# holds the sides (n, s) with gate contacts, ring the sides of the guard ring with metal,
# and any further arguments go to the generator
proc kumux_channel_mos {name model x y w l nf gates ring args} {
    global kumux_channel_mos
    set topc [expr {[string first n $gates] >= 0}]
    set botc [expr {[string first s $gates] >= 0}]
    set vias {}
    foreach side [split $ring {}] {
        lappend vias viag$side 100
    }
    kumux_generated $name sky130_fd_pr__$model $x $y w $w l $l nf $nf topc $topc botc $botc \
        {*}$vias {*}$args

    set polarity [string index $model 0]
    set parent [cellname list self]
    load [instance list celldef $name]
    select top cell
    select area ${polarity}diff
    lassign [select bbox] left bottom right top
    select clear
    select area [expr {$polarity eq "n" ? "psd" : "nsd"}]
    lassign [select bbox] ring_left ring_bottom ring_right ring_top
    select clear
    load $parent

    # fingers shorter than 0.26 um alternate their gate contacts, the first one south
    if {$nf > 1 && $l < 0.26} {
        set gates alternate
    }
    set kumux_channel_mos($name) [dict create polarity $polarity nf $nf l $l gates $gates \
        pitch [expr {($right - $left - 0.29) / $nf}] x $x \
        left [expr {$x + $left}] right [expr {$x + $right}] \
        bottom [expr {$y + $bottom}] top [expr {$y + $top}] \
        ring_left [expr {$x + $ring_left}] ring_right [expr {$x + $ring_right}] \
        ring_south [expr {$y + $ring_bottom + 0.085}] ring_north [expr {$y + $ring_top - 0.085}]]
}

proc kumux_channel_get {name key} {
    global kumux_channel_mos
    return [dict get $kumux_channel_mos($name) $key]
}

proc kumux_channel_strip {name j} {
    set nf [kumux_channel_get $name nf]
    return [expr {[kumux_channel_get $name x] + ($j - $nf / 2.0) * [kumux_channel_get $name pitch]}]
}

# gate contact rows sit this far outside the diffusion, near and far edge
proc kumux_channel_pad {name} {
    if {[kumux_channel_get $name polarity] eq "n"} {
        return {0.16 0.39}
    }
    return {0.205 0.435}
}

# m1 bar over the gate contacts on one side, stretched to reach x1 and x2
proc kumux_channel_bar {name side {x1 {}} {x2 {}}} {
    set nf [kumux_channel_get $name nf]
    set half [expr {max(0.145, ([kumux_channel_get $name l] - 0.04) / 2.0)}]
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        set gates [kumux_channel_get $name gates]
        if {$gates eq "alternate"} {
            if {($k % 2 == 0) == ($side eq "s")} {
                lappend fingers $k
            }
        } elseif {[string first $side $gates] >= 0} {
            lappend fingers $k
        }
    }
    set xs [list]
    foreach k $fingers {
        set x [kumux_channel_strip $name [expr {$k + 0.5}]]
        lappend xs [expr {$x - $half}] [expr {$x + $half}]
    }
    foreach x [list $x1 $x2] {
        if {$x ne ""} {
            lappend xs $x
        }
    }
    lassign [kumux_channel_pad $name] near far
    if {$side eq "n"} {
        set edge [kumux_channel_get $name top]
        set y1 [expr {$edge + $near}]
        set y2 [expr {$edge + $far}]
    } else {
        set edge [kumux_channel_get $name bottom]
        set y1 [expr {$edge - $far}]
        set y2 [expr {$edge - $near}]
    }
    kumux_rect metal1 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    return [list $y1 $y2]
}

# via onto a gate bar, its inner edge level with the bar's
proc kumux_channel_gate_via {name side x} {
    set near [lindex [kumux_channel_pad $name] 0]
    if {$side eq "n"} {
        set y [expr {[kumux_channel_get $name top] + $near + 0.16}]
    } else {
        set y [expr {[kumux_channel_get $name bottom] - $near - 0.16}]
    }
    kumux_via1 $x $y
    return $y
}

# via1 at one end of a source or drain strip
proc kumux_channel_via {name j end} {
    set x [kumux_channel_strip $name $j]
    if {$end eq "n"} {
        set y [expr {[kumux_channel_get $name top] - 0.16}]
    } else {
        set y [expr {[kumux_channel_get $name bottom] + 0.16}]
    }
    kumux_via1 $x $y
    return $y
}

# metal1 from a strip end to the guard ring on that side
proc kumux_channel_tie {name j side} {
    set x [kumux_channel_strip $name $j]
    if {$side eq "n"} {
        kumux_rect metal1 [expr {$x - 0.115}] [kumux_channel_get $name top] \
            [expr {$x + 0.115}] [kumux_channel_get $name ring_north]
    } else {
        kumux_rect metal1 [expr {$x - 0.115}] [kumux_channel_get $name ring_south] \
            [expr {$x + 0.115}] [kumux_channel_get $name bottom]
    }
}

# a straight wire between two points on one axis
proc kumux_channel_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    kumux_rect $layer [expr {min($x1, $x2) - ($x1 == $x2 ? $half : 0)}] \
        [expr {min($y1, $y2) - ($y1 == $y2 ? $half : 0)}] \
        [expr {max($x1, $x2) + ($x1 == $x2 ? $half : 0)}] \
        [expr {max($y1, $y2) + ($y1 == $y2 ? $half : 0)}]
}

# m2 line over a strip, through vias at both of its ends, out to the given height
proc kumux_channel_strap {name j target} {
    set x [kumux_channel_strip $name $j]
    set low [kumux_channel_via $name $j s]
    set high [kumux_channel_via $name $j n]
    kumux_channel_wire metal2 0.32 $x [expr {min($low, $target)}] $x [expr {max($high, $target)}]
    return $x
}

# via at one end of a strip and an m2 line from it to the given height
proc kumux_channel_stub {name j end target} {
    set x [kumux_channel_strip $name $j]
    kumux_channel_wire metal2 0.32 $x [kumux_channel_via $name $j $end] $x $target
    return $x
}

# inverter column: nmos and pmos on one centre line, gates joined between them on m1 and
# drains on m2; pside (n or s) says where the pmos sits, drain which strip (0 west, 1 east)
# is the output, and the sources tie to the rings
proc kumux_channel_inverter {prefix x nw pw pside nrail prail {drain 1}} {
    global kumux_channel_drain
    set kumux_channel_drain($prefix) $drain
    set source [expr {1 - $drain}]
    if {$pside eq "n"} {
        set nside n
        set back s
    } else {
        set nside s
        set back n
    }
    set ring [dict create n t s b]
    kumux_channel_mos ${prefix}N nfet_01v8 $x \
        [expr {$nside eq "n" ? $nrail + $nw / 2.0 + 0.63 : $nrail - $nw / 2.0 - 0.63}] \
        $nw 0.15 1 $nside [dict get $ring $back]
    kumux_channel_mos ${prefix}P pfet_01v8 $x \
        [expr {$nside eq "n" ? $prail - $pw / 2.0 - 0.655 : $prail + $pw / 2.0 + 0.655}] \
        $pw 0.25 1 $back [dict get $ring $nside]
    kumux_channel_tie ${prefix}N $source $back
    kumux_channel_tie ${prefix}P $source $nside
    set ends [list [kumux_channel_via ${prefix}N $drain $nside] [kumux_channel_via ${prefix}P $drain $back]]
    set xs [list [kumux_channel_strip ${prefix}N $drain] [kumux_channel_strip ${prefix}P $drain]]
    kumux_rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [tcl::mathfunc::min {*}$ends] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [tcl::mathfunc::max {*}$ends]
    set gates [concat [kumux_channel_bar ${prefix}N $nside] [kumux_channel_bar ${prefix}P $back]]
    kumux_rect metal1 [expr {$x - 0.145}] [tcl::mathfunc::min {*}$gates] \
        [expr {$x + 0.145}] [tcl::mathfunc::max {*}$gates]
}

# input of an inverter column: a via beside its gate line, on the side away from the drain,
# jogged onto the gate line on m1
proc kumux_channel_input {prefix y} {
    global kumux_channel_drain
    set x [kumux_channel_get ${prefix}N x]
    set side [expr {$kumux_channel_drain($prefix) == 1 ? -1 : 1}]
    set via [expr {$x + 0.6 * $side}]
    kumux_via1 $via $y
    kumux_channel_wire metal1 0.32 $x $y [expr {$via + 0.16 * $side}] $y
    return $via
}

# output of an inverter column: the x of its drain line
proc kumux_channel_output {prefix} {
    global kumux_channel_drain
    set drain $kumux_channel_drain($prefix)
    return [expr {([kumux_channel_strip ${prefix}N $drain] + [kumux_channel_strip ${prefix}P $drain]) / 2.0}]
}

set kumux_channel_width 20.0
set kumux_channel_height 71.3

# ring lines of the rows, where the m1 rails run
set kumux_channel_rail(vss_driver) 9.02
set kumux_channel_rail(vdda_driver) 21.12
set kumux_channel_rail(vss_sample) 23.52
set kumux_channel_rail(vdda_sample) 37.98
set kumux_channel_rail(vdda_select) 52.73
set kumux_channel_rail(vss_select) 68.8

# deep n-well of the follower, inner edge of its ring 0.4 um clear of the follower's own
set kumux_channel_well {3.965 38.61 16.035 47.9}
set kumux_channel_well_bottom [expr {[lindex $kumux_channel_well 1] - 0.03}]
set kumux_channel_well_top [expr {[lindex $kumux_channel_well 3] + 0.03}]

# vertical lines: bottom stubs, the input, the two sample phase lanes either side of the
# switch, the hold line west of it and the enable phases
array set kumux_channel_x {
    sel 19.3 smp_c 1.5 hold 2.4 in 4.2 in_east 9.9 smp_t 10.5 en_c 11.1 en_t 11.7
}

# sample and enable drivers; the sample stages face west, so the input rises between the
# second and third and smp_t reaches the third stage on m1 under it
set kumux_channel_low $kumux_channel_rail(vss_driver)
set kumux_channel_high $kumux_channel_rail(vdda_driver)
foreach {kumux_channel_name kumux_channel_x0 kumux_channel_nw kumux_channel_pw kumux_channel_drain_strip} {
    XMI3 2.8 2 6 0
    XMI2 5.6 2 6 0
    XMI1 7.75 0.42 1 0
    XMK1 9.9 0.42 1 1
    XMK2 12.05 0.42 1 1
} {
    kumux_channel_inverter $kumux_channel_name $kumux_channel_x0 $kumux_channel_nw \
        $kumux_channel_pw n $kumux_channel_low $kumux_channel_high $kumux_channel_drain_strip
}
set kumux_channel_jog 12.95
set kumux_channel_x(smp) [kumux_channel_input XMI1 $kumux_channel_jog]
set kumux_channel_x(en) [kumux_channel_input XMK1 $kumux_channel_jog]
foreach kumux_channel_name {smp en} {
    kumux_channel_wire metal2 0.4 $kumux_channel_x($kumux_channel_name) 0 \
        $kumux_channel_x($kumux_channel_name) [expr {$kumux_channel_jog + 0.16}]
}
foreach {kumux_channel_from kumux_channel_to} {XMI1 XMI2 XMK1 XMK2} {
    kumux_channel_wire metal2 0.32 [kumux_channel_output $kumux_channel_from] $kumux_channel_jog \
        [kumux_channel_input $kumux_channel_to $kumux_channel_jog] $kumux_channel_jog
}
set kumux_channel_x0 [expr {[kumux_channel_get XMI2N x] - 0.75}]
kumux_channel_wire metal2 0.32 $kumux_channel_x0 $kumux_channel_jog [kumux_channel_output XMI2] $kumux_channel_jog
kumux_via1 $kumux_channel_x0 $kumux_channel_jog
kumux_channel_wire metal1 0.32 [kumux_channel_get XMI3N x] $kumux_channel_jog \
    [expr {$kumux_channel_x0 + 0.16}] $kumux_channel_jog

# phases up to their lanes, stepped over the vbn rail
array set kumux_channel_step {smp_c 22.2 smp_t 22.5 en_c 21.9 en_t 22.2}
foreach {kumux_channel_name kumux_channel_net} {XMI3 smp_c XMI2 smp_t XMK1 en_c XMK2 en_t} {
    set kumux_channel_y $kumux_channel_step($kumux_channel_net)
    set kumux_channel_from [kumux_channel_output $kumux_channel_name]
    set kumux_channel_to $kumux_channel_x($kumux_channel_net)
    kumux_channel_wire metal2 0.32 $kumux_channel_from \
        [expr {[kumux_channel_get ${kumux_channel_name}P bottom] + 0.16}] $kumux_channel_from $kumux_channel_y
    kumux_channel_wire metal2 0.32 $kumux_channel_from $kumux_channel_y $kumux_channel_to $kumux_channel_y
}

# sample switch and its half-size dummies: two columns, each an nmos below a pmos on one
# phase, the switch nmos with the pmos dummy on smp_t and the switch pmos with the nmos
# dummy on smp_c; input strips keep their m1 on the side away from the hold strips
# the switch strips are contacted over a fifth of their width, because full-width input and
# hold strips face each other across every finger and coupled 3.8 fF into the hold node
set kumux_channel_low $kumux_channel_rail(vss_sample)
set kumux_channel_high $kumux_channel_rail(vdda_sample)
kumux_channel_mos XMDN nfet_01v8_lvt 5.36 [expr {$kumux_channel_low + 2.66}] 3.75 0.15 2 ns b
kumux_channel_mos XMSP pfet_01v8 5.36 [expr {$kumux_channel_high - 3.83}] 6 0.15 4 ns t diffcov 20 \
    viadrn -45 viasrc +45
kumux_channel_mos XMSN nfet_01v8_lvt 8.41 [expr {$kumux_channel_low + 2.66}] 3.75 0.15 4 ns b diffcov 20 \
    viadrn +45 viasrc -45
kumux_channel_mos XMDP pfet_01v8 8.41 [expr {$kumux_channel_high - 3.83}] 6 0.15 2 ns t

# sleep tie and standby sink
kumux_channel_mos XMTN nfet_01v8_lvt 13.21 [expr {$kumux_channel_low + 1.63}] 2 0.5 1 n b
kumux_channel_mos XMTP pfet_01v8 13.21 [expr {$kumux_channel_high - 1.655}] 2 0.5 1 s t
kumux_channel_mos XMS nfet_01v8 15.86 [expr {$kumux_channel_low + 2.63}] 4 1 1 s b

# follower
set kumux_channel_follower_y [expr {[lindex $kumux_channel_well 3] - 1.43 - 0.085 - 3.13}]
# the ring has metal on its south side alone: it ties the p-well to the source there, and the
# sources have a bar of their own over the north side, so well and sources meet at one via
kumux_channel_mos XMF nfet_01v8_lvt 10.0 $kumux_channel_follower_y 5 0.5 10 s b
kumux_kit_draw deep_nwell {*}$kumux_channel_well

# select switches and their drivers, pmos below and nmos above, the drivers on the east so
# that sel rises far from the hold line
set kumux_channel_low $kumux_channel_rail(vdda_select)
set kumux_channel_high $kumux_channel_rail(vss_select)
foreach {kumux_channel_name kumux_channel_x0 kumux_channel_nw kumux_channel_pw} {
    XMJ1 17.7 0.42 1
    XMJ2 15.55 3 9
    XMJ3 13.4 2 6
} {
    kumux_channel_inverter $kumux_channel_name $kumux_channel_x0 $kumux_channel_nw \
        $kumux_channel_pw s $kumux_channel_high $kumux_channel_low 0
}
kumux_channel_mos XMFN nfet_01v8 10.55 [expr {$kumux_channel_high - 3.285}] 5 0.15 2 ns t \
    viadrn +45 viasrc -45
kumux_channel_mos XMFP pfet_01v8 10.55 [expr {$kumux_channel_low + 1.33}] 1 0.15 2 ns b \
    viadrn -45 viasrc +45
kumux_channel_mos XMKN nfet_01v8 6.49 [expr {$kumux_channel_high - 2.66}] 3.75 0.15 6 ns t \
    viadrn +45 viasrc -45
# one pitch east of the nmos, so its strips line up with the nmos strips of the same net
kumux_channel_mos XMKP pfet_01v8 6.97 [expr {$kumux_channel_low + 2.08}] 2.5 0.15 4 ns b \
    viadrn -45 viasrc +45

# nwell over each pmos row, joined into the follower's ring where the row meets it
proc kumux_channel_well {names {top {}} {left {}}} {
    set lefts {}
    set rights {}
    set bottoms {}
    set tops {}
    foreach name $names {
        lappend lefts [expr {[kumux_channel_get $name ring_left] - 0.18}]
        lappend rights [expr {[kumux_channel_get $name ring_right] + 0.18}]
        lappend bottoms [expr {[kumux_channel_get $name ring_south] - 0.265}]
        lappend tops [expr {[kumux_channel_get $name ring_north] + 0.265}]
    }
    if {$top eq ""} {
        set top [tcl::mathfunc::max {*}$tops]
    }
    if {$left eq ""} {
        set left [tcl::mathfunc::min {*}$lefts]
    }
    kumux_rect nwell $left [tcl::mathfunc::min {*}$bottoms] [tcl::mathfunc::max {*}$rights] $top
}
kumux_channel_well {XMI3P XMI2P XMI1P XMK1P XMK2P}
kumux_channel_well {XMSP XMDP XMTP} [expr {[lindex $kumux_channel_well 1] - 0.1}] \
    [expr {[lindex $kumux_channel_well 0] - 0.4}]
kumux_channel_well {XMJ1P XMJ2P XMJ3P XMFP XMKP} [expr {[kumux_channel_get XMFP ring_north] + 0.265}]

# supply and bias rails, each on the ring metal of its row
set kumux_channel_rails [dict create \
    vss_driver [list [expr {$kumux_channel_rail(vss_driver) - 0.5}] [expr {$kumux_channel_rail(vss_driver) + 0.115}]] \
    vdda_driver [list [expr {$kumux_channel_rail(vdda_driver) - 0.115}] [expr {$kumux_channel_rail(vdda_driver) + 0.5}]] \
    vbn {22.02 22.62} \
    vss_sample [list [expr {$kumux_channel_rail(vss_sample) - 0.5}] [expr {$kumux_channel_rail(vss_sample) + 0.115}]] \
    vdda_sample [list [expr {$kumux_channel_rail(vdda_sample) - 0.115}] [expr {$kumux_channel_well_bottom + 0.3}]] \
    vdda_follower [list [expr {$kumux_channel_well_top - 0.3}] [expr {$kumux_channel_well_top + 0.3}]] \
    vdda_select [list [expr {$kumux_channel_rail(vdda_select) - 0.5}] [expr {$kumux_channel_rail(vdda_select) + 0.115}]] \
    vss_select [list [expr {$kumux_channel_rail(vss_select) - 0.115}] [expr {$kumux_channel_rail(vss_select) + 0.5}]]]
dict for {kumux_channel_name kumux_channel_span} $kumux_channel_rails {
    kumux_rect metal1 0 [lindex $kumux_channel_span 0] $kumux_channel_width [lindex $kumux_channel_span 1]
}
proc kumux_channel_rail_y {name} {
    global kumux_channel_rails
    lassign [dict get $kumux_channel_rails $name] low high
    return [expr {($low + $high) / 2.0}]
}

# follower ring contacts under the two vdda rails
foreach kumux_channel_y [list $kumux_channel_well_bottom $kumux_channel_well_top] {
    kumux_kit_draw mcon [expr {[lindex $kumux_channel_well 0] + 0.3}] [expr {$kumux_channel_y - 0.085}] \
        [expr {[lindex $kumux_channel_well 2] - 0.3}] [expr {$kumux_channel_y + 0.085}]
}

# input: up between the sample drivers to a line over the vss rail for the switch nmos, and
# up east of the switch to a line over the vdda rail for the switch pmos
set kumux_channel_in_low [kumux_channel_rail_y vss_sample]
set kumux_channel_in_high [expr {$kumux_channel_rail(vdda_sample) + 0.32}]
kumux_channel_wire metal2 0.4 $kumux_channel_x(in) 0 $kumux_channel_x(in) [expr {$kumux_channel_in_low + 0.16}]
kumux_channel_wire metal2 0.32 [expr {$kumux_channel_x(in) - 0.2}] $kumux_channel_in_low \
    $kumux_channel_x(in_east) $kumux_channel_in_low
kumux_channel_wire metal2 0.32 $kumux_channel_x(in_east) $kumux_channel_in_low \
    $kumux_channel_x(in_east) $kumux_channel_in_high
kumux_channel_wire metal2 0.32 [kumux_channel_strip XMSP 0] $kumux_channel_in_high \
    $kumux_channel_x(in_east) $kumux_channel_in_high
foreach kumux_channel_j {0 2 4} {
    kumux_channel_stub XMSN $kumux_channel_j s $kumux_channel_in_low
    kumux_channel_stub XMSP $kumux_channel_j n $kumux_channel_in_high
}

# hold: every hold strip into the gap between the two rows, west along it, and up the hold
# line to the follower's gate bar, which runs out west to meet it
set kumux_channel_hold_y 29.58
foreach {kumux_channel_name kumux_channel_end kumux_channel_strips} {
    XMDN n {0 1 2} XMSN n {1 3} XMSP s {1 3} XMDP s {0 1 2}
} {
    foreach kumux_channel_j $kumux_channel_strips {
        kumux_channel_stub $kumux_channel_name $kumux_channel_j $kumux_channel_end $kumux_channel_hold_y
    }
}
kumux_channel_wire metal2 0.32 $kumux_channel_x(hold) $kumux_channel_hold_y \
    [kumux_channel_strip XMSN 3] $kumux_channel_hold_y
kumux_channel_bar XMF s [expr {$kumux_channel_x(hold) - 0.16}]
set kumux_channel_gate_y [kumux_channel_gate_via XMF s $kumux_channel_x(hold)]
kumux_channel_wire metal2 0.32 $kumux_channel_x(hold) $kumux_channel_hold_y $kumux_channel_x(hold) $kumux_channel_gate_y

# sample phases, each on one m1 line that joins the gate bars of its column
foreach {kumux_channel_net kumux_channel_low kumux_channel_high} {smp_c XMDN XMSP smp_t XMSN XMDP} {
    set kumux_channel_lane $kumux_channel_x($kumux_channel_net)
    set kumux_channel_ys {}
    foreach kumux_channel_name [list $kumux_channel_low $kumux_channel_high] {
        foreach kumux_channel_side {n s} {
            lappend kumux_channel_ys {*}[kumux_channel_bar $kumux_channel_name $kumux_channel_side $kumux_channel_lane]
        }
    }
    set kumux_channel_y [tcl::mathfunc::min {*}$kumux_channel_ys]
    kumux_channel_wire metal1 0.23 $kumux_channel_lane $kumux_channel_y $kumux_channel_lane \
        [tcl::mathfunc::max {*}$kumux_channel_ys]
    kumux_via1 $kumux_channel_lane [expr {$kumux_channel_y + 0.16}]
    kumux_channel_wire metal2 0.32 $kumux_channel_lane $kumux_channel_step($kumux_channel_net) \
        $kumux_channel_lane [expr {$kumux_channel_y + 0.16}]
}

# enable phases onto the sleep tie gates
foreach {kumux_channel_net kumux_channel_name kumux_channel_side} {en_c XMTN n en_t XMTP s} {
    set kumux_channel_x0 $kumux_channel_x($kumux_channel_net)
    lassign [kumux_channel_bar $kumux_channel_name $kumux_channel_side $kumux_channel_x0] \
        kumux_channel_low kumux_channel_high
    set kumux_channel_y [expr {($kumux_channel_low + $kumux_channel_high) / 2.0}]
    kumux_via1 $kumux_channel_x0 $kumux_channel_y
    kumux_channel_wire metal2 0.32 $kumux_channel_x0 $kumux_channel_step($kumux_channel_net) \
        $kumux_channel_x0 $kumux_channel_y
}

# sleep tie: hold strip straight up to the follower's gate bar
kumux_channel_strap XMTN 0 $kumux_channel_gate_y
kumux_channel_strap XMTP 0 $kumux_channel_gate_y
kumux_channel_gate_via XMF s [kumux_channel_strip XMTN 0]

# standby sink: gate down to vbn, source down to vss, drain over to the tie's source
set kumux_channel_y [kumux_channel_gate_via XMS s [kumux_channel_get XMS x]]
kumux_channel_bar XMS s
kumux_channel_wire metal2 0.32 [kumux_channel_get XMS x] $kumux_channel_y \
    [kumux_channel_get XMS x] [kumux_channel_rail_y vbn]
kumux_via1 [kumux_channel_get XMS x] [kumux_channel_rail_y vbn]
set kumux_channel_y [kumux_channel_via XMS 1 s]
kumux_channel_wire metal2 0.32 [kumux_channel_strip XMS 1] $kumux_channel_y \
    [kumux_channel_strip XMS 1] [expr {$kumux_channel_rail(vss_sample) - 0.22}]
kumux_via1 [kumux_channel_strip XMS 1] [expr {$kumux_channel_rail(vss_sample) - 0.22}]
kumux_channel_strap XMS 0 29.6
kumux_channel_wire metal2 0.32 [kumux_channel_strip XMTN 1] 29.6 [kumux_channel_strip XMS 0] 29.6

# follower source: tie and sink up to the south side of its ring, which is the p-well's tie,
# and on up the east side of the ring to the source bar; sources onto the bar over the north
# side of the ring, drains up to the vdda rail on the well's own ring
kumux_channel_strap XMTN 1 [kumux_channel_get XMF ring_south]
kumux_channel_strap XMTP 1 [kumux_channel_get XMF ring_south]
kumux_via1 [kumux_channel_strip XMTN 1] [kumux_channel_get XMF ring_south]
kumux_rect metal1 [expr {[kumux_channel_strip XMF 0] - 0.115}] [expr {[kumux_channel_get XMF ring_north] - 0.115}] \
    [expr {[kumux_channel_get XMF ring_right] + 0.16}] [expr {[kumux_channel_get XMF ring_north] + 0.115}]
kumux_channel_wire metal2 0.32 [kumux_channel_strip XMTN 1] [kumux_channel_get XMF ring_south] \
    [kumux_channel_get XMF ring_right] [kumux_channel_get XMF ring_south]
kumux_channel_wire metal2 0.32 [kumux_channel_get XMF ring_right] [kumux_channel_get XMF ring_south] \
    [kumux_channel_get XMF ring_right] [kumux_channel_get XMF ring_north]
kumux_via1 [kumux_channel_get XMF ring_right] [kumux_channel_get XMF ring_north]
for {set kumux_channel_j 0} {$kumux_channel_j <= 10} {incr kumux_channel_j} {
    if {$kumux_channel_j % 2 == 0} {
        kumux_channel_tie XMF $kumux_channel_j n
    } else {
        kumux_channel_stub XMF $kumux_channel_j n $kumux_channel_well_top
        kumux_via1 [kumux_channel_strip XMF $kumux_channel_j] $kumux_channel_well_top
    }
}

# select drivers: sel up the east edge into the first stage, sel_t along m1 to the nmos
# gates, sel_c from the last pmos drain to the pmos gates
set kumux_channel_jog 63.8
set kumux_channel_y [kumux_channel_input XMJ1 $kumux_channel_jog]
kumux_channel_wire metal2 0.4 $kumux_channel_x(sel) 0 $kumux_channel_x(sel) [expr {$kumux_channel_jog + 0.16}]
kumux_channel_wire metal2 0.32 [expr {$kumux_channel_x(sel) + 0.2}] $kumux_channel_jog \
    $kumux_channel_y $kumux_channel_jog
foreach {kumux_channel_from kumux_channel_to} {XMJ1 XMJ2 XMJ2 XMJ3} {
    kumux_channel_wire metal2 0.32 [kumux_channel_output $kumux_channel_from] $kumux_channel_jog \
        [kumux_channel_input $kumux_channel_to $kumux_channel_jog] $kumux_channel_jog
}
set kumux_channel_outer 12.1
set kumux_channel_middle 9.0
foreach kumux_channel_name {XMFN XMFP} {
    foreach kumux_channel_side {n s} {
        set kumux_channel_bars($kumux_channel_name,$kumux_channel_side) \
            [kumux_channel_bar $kumux_channel_name $kumux_channel_side $kumux_channel_outer $kumux_channel_middle]
    }
}
foreach kumux_channel_name {XMKN XMKP} {
    foreach kumux_channel_side {n s} {
        set kumux_channel_bars($kumux_channel_name,$kumux_channel_side) \
            [kumux_channel_bar $kumux_channel_name $kumux_channel_side $kumux_channel_middle]
    }
}
set kumux_channel_y 62.3
kumux_channel_wire metal1 0.23 [kumux_channel_get XMJ3N x] $kumux_channel_y $kumux_channel_outer $kumux_channel_y
kumux_channel_wire metal1 0.23 $kumux_channel_outer $kumux_channel_y \
    $kumux_channel_outer [lindex $kumux_channel_bars(XMFN,n) 1]
kumux_channel_wire metal1 0.23 [kumux_channel_strip XMJ3P 0] 54.0 $kumux_channel_outer 54.0
kumux_channel_wire metal1 0.23 $kumux_channel_outer [lindex $kumux_channel_bars(XMFP,s) 0] \
    $kumux_channel_outer [lindex $kumux_channel_bars(XMFP,n) 1]
kumux_channel_wire metal1 0.23 $kumux_channel_middle \
    [expr {min([lindex $kumux_channel_bars(XMFN,s) 0], [lindex $kumux_channel_bars(XMKN,s) 0])}] \
    $kumux_channel_middle [lindex $kumux_channel_bars(XMKN,n) 1]
kumux_channel_wire metal1 0.23 $kumux_channel_middle [lindex $kumux_channel_bars(XMKP,s) 0] \
    $kumux_channel_middle [lindex $kumux_channel_bars(XMKP,n) 1]

# select switches: sources of both rows into the gap between them and down the middle lane
# to the follower; bus strips of the nmos up to the top edge, those of the pmos down onto
# the vdda rail and round the outside of their column, so that no bus line runs beside a
# source line
set kumux_channel_src_y 59.5
set kumux_channel_low [kumux_channel_rail_y vdda_select]
set kumux_channel_high [expr {$kumux_channel_rail(vss_select) + 0.96}]
foreach {kumux_channel_name kumux_channel_nf kumux_channel_pin} {XMKN 6 3 XMFN 2 1} {
    for {set kumux_channel_j 0} {$kumux_channel_j <= $kumux_channel_nf} {incr kumux_channel_j} {
        if {$kumux_channel_j % 2 == 0} {
            kumux_channel_stub $kumux_channel_name $kumux_channel_j s $kumux_channel_src_y
        } elseif {$kumux_channel_j == $kumux_channel_pin} {
            kumux_channel_stub $kumux_channel_name $kumux_channel_j n $kumux_channel_height
        } else {
            kumux_channel_stub $kumux_channel_name $kumux_channel_j n $kumux_channel_high
        }
    }
}
foreach {kumux_channel_name kumux_channel_nf} {XMKP 4 XMFP 2} {
    for {set kumux_channel_j 0} {$kumux_channel_j <= $kumux_channel_nf} {incr kumux_channel_j} {
        if {$kumux_channel_j % 2 == 0} {
            kumux_channel_stub $kumux_channel_name $kumux_channel_j n $kumux_channel_src_y
        } else {
            kumux_channel_stub $kumux_channel_name $kumux_channel_j s $kumux_channel_low
        }
    }
}
kumux_channel_wire metal2 0.32 [kumux_channel_strip XMKN 0] $kumux_channel_src_y \
    [kumux_channel_strip XMFN 2] $kumux_channel_src_y
kumux_channel_wire metal2 0.32 $kumux_channel_middle $kumux_channel_src_y $kumux_channel_middle \
    [kumux_channel_get XMF ring_north]
kumux_via1 $kumux_channel_middle [kumux_channel_get XMF ring_north]
foreach {kumux_channel_x0 kumux_channel_from kumux_channel_to} [list \
    3.9 [kumux_channel_strip XMKP 3] [kumux_channel_strip XMKN 5] \
    11.55 [kumux_channel_strip XMFP 1] [kumux_channel_strip XMFN 1]] {
    kumux_channel_wire metal2 0.32 $kumux_channel_from $kumux_channel_low $kumux_channel_x0 $kumux_channel_low
    kumux_channel_wire metal2 0.32 $kumux_channel_x0 $kumux_channel_low $kumux_channel_x0 $kumux_channel_high
    kumux_channel_wire metal2 0.32 $kumux_channel_x0 $kumux_channel_high $kumux_channel_to $kumux_channel_high
}

# hold capacitor: four units in a column with their bottom plates joined on m3 and their
# top plates on m4; the gap in the middle holds the via down to the hold line
set kumux_channel_capacitors {XCH1 9.1 XCH2 26.1 XCH3 45.2 XCH4 62.2}
foreach {kumux_channel_name kumux_channel_y} $kumux_channel_capacitors {
    kumux_generated $kumux_channel_name sky130_fd_pr__cap_mim_m3_1 10.0 $kumux_channel_y w 15.8 l 15.8
}
foreach kumux_channel_y {17.6 53.7} {
    kumux_rect metal3 1.17 [expr {$kumux_channel_y - 0.5}] 18.83 [expr {$kumux_channel_y + 0.5}]
    kumux_rect metal4 3.0 [expr {$kumux_channel_y - 1.1}] 14.0 [expr {$kumux_channel_y + 1.1}]
}
# the island stays 1.2 um clear of both bottom plates grown by 0.14 um (capm.2b)
set kumux_channel_island 35.65
set kumux_channel_x0 $kumux_channel_x(hold)
kumux_rect metal3 [expr {$kumux_channel_x0 - 0.28}] [expr {$kumux_channel_island - 0.2}] \
    [expr {$kumux_channel_x0 + 1.02}] [expr {$kumux_channel_island + 0.2}]
kumux_via2 $kumux_channel_x0 $kumux_channel_island
kumux_via3 [expr {$kumux_channel_x0 + 0.62}] $kumux_channel_island
kumux_rect metal4 [expr {$kumux_channel_x0 + 0.32}] 33.5 [expr {$kumux_channel_x0 + 0.92}] 37.8

# bottom plates joined across the gap east of the island, and down to the vss rails
kumux_rect metal3 8.0 33.9 18.83 37.4
foreach kumux_channel_name {vss_driver vss_sample vss_select} {
    set kumux_channel_y [kumux_channel_rail_y $kumux_channel_name]
    kumux_rect metal2 17.2 [expr {$kumux_channel_y - 0.2}] 18.1 [expr {$kumux_channel_y + 0.2}]
    kumux_via1 17.4 $kumux_channel_y
    kumux_via2 17.9 $kumux_channel_y
}

# screens between sel, which runs up the east edge, and the hold plates and hold line of the
# channel to the east: an m3 cover joined to the bottom plates and an m2 vss line along the
# west edge. sel_ref stays high through a frame, and without them it offsets the two channels
# beside the reference
kumux_rect metal3 18.83 1.0 19.85 70.3
kumux_rect metal2 0.2 1.0 0.6 70.0
kumux_via1 0.4 [kumux_channel_rail_y vss_sample]

# vdda rails joined up the east side
set kumux_channel_x0 18.5
set kumux_channel_ys {}
foreach kumux_channel_name {vdda_driver vdda_sample vdda_follower vdda_select} {
    lappend kumux_channel_ys [kumux_channel_rail_y $kumux_channel_name]
    kumux_via1 $kumux_channel_x0 [lindex $kumux_channel_ys end]
}
kumux_channel_wire metal2 0.32 $kumux_channel_x0 [lindex $kumux_channel_ys 0] \
    $kumux_channel_x0 [lindex $kumux_channel_ys end]

# pins
set kumux_channel_h $kumux_channel_height
proc kumux_channel_pin_stub {x y1 y2} {
    return [list metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2]
}
proc kumux_channel_rail_pin {name} {
    global kumux_channel_rails kumux_channel_width
    lassign [dict get $kumux_channel_rails $name] low high
    return [list metal1 0 $low $kumux_channel_width $high]
}
set kumux_channel_pins [dict create \
    in [kumux_channel_pin_stub $kumux_channel_x(in) 0 1.0] \
    smp [kumux_channel_pin_stub $kumux_channel_x(smp) 0 1.0] \
    sel [kumux_channel_pin_stub $kumux_channel_x(sel) 0 1.0] \
    en [kumux_channel_pin_stub $kumux_channel_x(en) 0 1.0] \
    force [kumux_channel_pin_stub [kumux_channel_strip XMFN 1] [expr {$kumux_channel_h - 1.0}] $kumux_channel_h] \
    sense [kumux_channel_pin_stub [kumux_channel_strip XMKN 3] [expr {$kumux_channel_h - 1.0}] $kumux_channel_h] \
    hold [list metal4 4.0 20.0 14.0 32.0] \
    vbn [kumux_channel_rail_pin vbn] \
    vdda [kumux_channel_rail_pin vdda_driver] \
    vss [kumux_channel_rail_pin vss_driver]]
dict for {kumux_channel_name kumux_channel_pin} $kumux_channel_pins {
    set kumux_channel_shape [list [lindex $kumux_channel_pin 0]]
    foreach kumux_channel_value [lrange $kumux_channel_pin 1 end] {
        lappend kumux_channel_shape [format %.3f $kumux_channel_value]
    }
    dict set kumux_channel_pins $kumux_channel_name $kumux_channel_shape
}
kumux_finish kumux_channel $kumux_channel_pins $kumux_channel_units
