# a second source in the same session would draw the cell again
if {[info exists ::kumux_pins(kumux_output_stage)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

load kumux_output_stage -silent
set kumux_output_stage_units [units]
units microns
select clear

# a cut array over an area, with both metals grown around it
proc kumux_output_stage_array {cut lower upper x1 y1 x2 y2} {
    kumux_rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    kumux_rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    kumux_rect $cut $x1 $y1 $x2 $y2
}

# transistor geometry as the kit generator draws it, relative to the origin
proc kumux_output_stage_mos {name type x y w l nf topc botc args} {
    global kumux_output_stage_geometry
    set polarity [string index $type 0]
    kumux_generated $name sky130_fd_pr__${type}fet_01v8 $x $y \
        w $w l $l nf $nf topc $topc botc $botc {*}$args
    set pitch [expr {$l + 0.29}]
    if {$polarity eq "n"} {
        set step 0.155
        set pad {0.16 0.39}
        set ring [expr {$topc && $botc ? 0.785 : 0.63}]
    } else {
        set step 0.18
        set pad {0.205 0.435}
        set ring [expr {$topc && $botc ? 0.83 : 0.655}]
    }
    set shift 0.0
    if {$topc && !$botc} {set shift [expr {-$step}]}
    if {$botc && !$topc} {set shift $step}
    set kumux_output_stage_geometry($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch $pitch bottom [expr {$y + $shift - $w / 2.0}] top [expr {$y + $shift + $w / 2.0}] \
        pad $pad half [expr {max(0.145, ($l - 0.04) / 2.0)}] \
        ringx [expr {$nf * $pitch / 2.0 + 0.57}] ringy [expr {$w / 2.0 + $ring}]]
}

proc kumux_output_stage_get {name key} {
    global kumux_output_stage_geometry
    return [dict get $kumux_output_stage_geometry($name) $key]
}

proc kumux_output_stage_strip {name j} {
    set nf [kumux_output_stage_get $name nf]
    return [expr {[kumux_output_stage_get $name x] + ($j - $nf / 2.0) * [kumux_output_stage_get $name pitch]}]
}

# gate bar over the pads on one side, with its via beyond the outer strip
proc kumux_output_stage_gate {name side end} {
    set nf [kumux_output_stage_get $name nf]
    set pitch [kumux_output_stage_get $name pitch]
    set x [kumux_output_stage_get $name x]
    set half [kumux_output_stage_get $name half]
    lassign [kumux_output_stage_get $name pad] near far
    if {$side eq "n"} {
        set y1 [expr {[kumux_output_stage_get $name top] + $near}]
        set y2 [expr {[kumux_output_stage_get $name top] + $far}]
        set viay [expr {$y1 + 0.16}]
    } else {
        set y1 [expr {[kumux_output_stage_get $name bottom] - $far}]
        set y2 [expr {[kumux_output_stage_get $name bottom] - $near}]
        set viay [expr {$y2 - 0.16}]
    }
    if {$end eq "w"} {
        set viax [expr {[kumux_output_stage_strip $name 0] - 0.48}]
    } else {
        set viax [expr {[kumux_output_stage_strip $name $nf] + 0.48}]
    }
    set first [expr {$x - ($nf - 1) * $pitch / 2.0 - $half}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0 + $half}]
    kumux_rect metal1 [expr {min($first, $viax - 0.16)}] $y1 \
        [expr {max($last, $viax + 0.16)}] $y2
    kumux_via1 $viax $viay
    return [list $viax $viay]
}

# via at one end of a strip and a metal2 stub to the given height
proc kumux_output_stage_stub {name j side target} {
    set x [kumux_output_stage_strip $name $j]
    if {$side eq "n"} {
        set y [expr {[kumux_output_stage_get $name top] - 0.16}]
    } else {
        set y [expr {[kumux_output_stage_get $name bottom] + 0.16}]
    }
    kumux_via1 $x $y
    kumux_rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $target
    return $x
}

# metal1 from a strip end to the guard ring on that side
proc kumux_output_stage_tie {name j side} {
    set x [kumux_output_stage_strip $name $j]
    set y [kumux_output_stage_get $name y]
    set ring [kumux_output_stage_get $name ringy]
    if {$side eq "n"} {
        kumux_rect metal1 [expr {$x - 0.115}] [kumux_output_stage_get $name top] \
            [expr {$x + 0.115}] [expr {$y + $ring}]
    } else {
        kumux_rect metal1 [expr {$x - 0.115}] [kumux_output_stage_get $name bottom] \
            [expr {$x + 0.115}] [expr {$y - $ring}]
    }
}

set kumux_output_stage_width 132.0
set kumux_output_stage_height 89.0
set kumux_output_stage_nrail 27.25
set kumux_output_stage_prail 56.5
set kumux_output_stage_track0 38.6
set kumux_output_stage_tracks {vrn vbn vcn enb vcp gp gn pb en vrp fast fastb m1 m1b m2 m2b}
proc kumux_output_stage_track {net} {
    global kumux_output_stage_tracks kumux_output_stage_track0
    return [expr {$kumux_output_stage_track0 + 0.16 + 0.62 * [lsearch $kumux_output_stage_tracks $net]}]
}

# output pair and replicas
kumux_output_stage_mos XMRN n 3.2 9.6 10 0.3 2 1 1 viagb 100
kumux_output_stage_mos XMN n 23.4 9.6 10 0.3 60 1 1 viagb 100
kumux_output_stage_mos XMP p 62.7 8.45 8 0.3 30 1 1 viagb 100
kumux_output_stage_mos XMRP p 74.8 8.45 8 0.3 1 1 1 viagt 100

# gate bars on both sides
foreach {kumux_output_stage_name kumux_output_stage_x1 kumux_output_stage_x2} {XMN 0.5 41.0 XMP 53.8 77.2} {
    lassign [kumux_output_stage_get $kumux_output_stage_name pad] kumux_output_stage_near kumux_output_stage_far
    set kumux_output_stage_top [kumux_output_stage_get $kumux_output_stage_name top]
    set kumux_output_stage_bottom [kumux_output_stage_get $kumux_output_stage_name bottom]
    kumux_rect metal1 $kumux_output_stage_x1 [expr {$kumux_output_stage_top + $kumux_output_stage_near}] \
        $kumux_output_stage_x2 [expr {$kumux_output_stage_top + $kumux_output_stage_far}]
    kumux_rect metal1 $kumux_output_stage_x1 [expr {$kumux_output_stage_bottom - $kumux_output_stage_far}] \
        $kumux_output_stage_x2 [expr {$kumux_output_stage_bottom - $kumux_output_stage_near}]
}

# gn spine on the west, gp spine on the east
kumux_rect metal1 0.5 4.21 1.5 14.99
kumux_rect metal2 0.5 4.0 1.5 $kumux_output_stage_height
kumux_output_stage_array via1 metal1 metal2 0.7 4.6 1.3 14.6
kumux_rect metal1 76.4 4.015 77.2 12.885
kumux_rect metal2 76.4 4.0 77.2 [expr {[kumux_output_stage_track gp] + 0.16}]
kumux_output_stage_array via1 metal1 metal2 76.6 4.4 77.0 12.5

# sources down to the supply plates, drains up to the out bus
kumux_rect metal1 0 0 $kumux_output_stage_width 3.0
kumux_rect metal2 2.2 0.3 41.4 2.8
kumux_output_stage_array via1 metal1 metal2 2.4 0.5 41.2 2.6
kumux_rect metal2 53.6 0 71.8 2.8
kumux_rect metal2 5.0 16.0 72.4 26.0
kumux_rect metal2 42.5 0 52.5 16.0
# straps 0.42 um wide, the most the 0.59 um finger pitch allows
foreach kumux_output_stage_name {XMRN XMN XMP} {
    set kumux_output_stage_nf [kumux_output_stage_get $kumux_output_stage_name nf]
    set kumux_output_stage_ring [expr {[kumux_output_stage_get $kumux_output_stage_name y] - \
        [kumux_output_stage_get $kumux_output_stage_name ringy]}]
    set kumux_output_stage_bottom [kumux_output_stage_get $kumux_output_stage_name bottom]
    set kumux_output_stage_top [kumux_output_stage_get $kumux_output_stage_name top]
    for {set kumux_output_stage_j 0} {$kumux_output_stage_j <= $kumux_output_stage_nf} {incr kumux_output_stage_j} {
        if {$kumux_output_stage_j % 2 == 0} {
            set kumux_output_stage_x [kumux_output_stage_stub $kumux_output_stage_name $kumux_output_stage_j s 2.8]
            kumux_via1 $kumux_output_stage_x $kumux_output_stage_ring
            kumux_rect metal2 [expr {$kumux_output_stage_x - 0.21}] 2.8 \
                [expr {$kumux_output_stage_x + 0.21}] [expr {$kumux_output_stage_bottom + 0.32}]
        } elseif {$kumux_output_stage_name ne "XMRN"} {
            set kumux_output_stage_x [kumux_output_stage_stub $kumux_output_stage_name $kumux_output_stage_j n 16.0]
            kumux_rect metal2 [expr {$kumux_output_stage_x - 0.21}] \
                [expr {$kumux_output_stage_top - 0.32}] [expr {$kumux_output_stage_x + 0.21}] 16.0
        }
    }
}

# replica drains onto their own gate bars
kumux_via1 [kumux_output_stage_stub XMRN 1 n 14.92] 14.92
kumux_via1 [kumux_output_stage_stub XMRP 1 n 12.815] 12.815

# XMRP source and ring to vdda, up to the pmos rail
kumux_via1 [kumux_output_stage_stub XMRP 0 n 13.4] 13.28
kumux_rect metal2 73.85 13.2 74.75 $kumux_output_stage_prail

# vss from the small nmos rail down to the south strap, under the out bus
kumux_rect metal1 44.5 0 50.5 27.365
kumux_rect metal1 2.0 26.3 110.0 27.365

# small devices, nmos on the vss rail and pmos under the vdda rail, wired
# through metal2 stubs onto metal1 tracks between the rows
array unset kumux_output_stage_span
proc kumux_output_stage_extend {net x} {
    global kumux_output_stage_span
    lappend kumux_output_stage_span($net) $x
}

# gate stub from the device's west gate contact onto its net's track
proc kumux_output_stage_gate_strap {name side gatenet} {
    lassign [kumux_output_stage_gate $name $side w] viax
    kumux_rect metal2 [expr {$viax - 0.16}] [kumux_output_stage_stripend $name $side] \
        [expr {$viax + 0.16}] [kumux_output_stage_track $gatenet]
    kumux_via1 $viax [kumux_output_stage_track $gatenet]
    kumux_output_stage_extend $gatenet $viax
}

proc kumux_output_stage_row {polarity start devices} {
    global kumux_output_stage_nrail kumux_output_stage_prail
    set edge $start
    foreach {name w l nf gap x gatenet nets} $devices {
        set pitch [expr {$l + 0.29}]
        set ringx [expr {$nf * $pitch / 2.0 + 0.57}]
        if {$x eq "-"} {
            set x [expr {$edge + $gap + $ringx + 0.085}]
        }
        set edge [expr {$x + $ringx + 0.085}]
        if {$polarity eq "n"} {
            set y [expr {$kumux_output_stage_nrail + $w / 2.0 + 0.63}]
            kumux_output_stage_mos $name n $x $y $w $l $nf 1 0 viagb 100
            set side n
            set back s
            set rail vss
        } else {
            set y [expr {$kumux_output_stage_prail - $w / 2.0 - 0.655}]
            set rail vdda
            # own wells sit lower, so their ring tops stay clear of the vdda rail
            if {$rail ni $nets} {
                set y [expr {$y - 0.6}]
                set rail [lindex $nets 0]
            }
            kumux_output_stage_mos $name p $x $y $w $l $nf 0 1 viagt 100
            set side s
            set back n
        }
        kumux_output_stage_gate_strap $name $side $gatenet
        set first 1
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets [expr {$j % 2}]]
            if {$net eq $rail} {
                kumux_output_stage_tie $name $j $back
                if {!$first || $net in {vss vdda}} continue
                set first 0
            }
            if {$net eq "vss"} {
                set target $kumux_output_stage_nrail
            } elseif {$net eq "vdda"} {
                set target $kumux_output_stage_prail
            } else {
                set target [kumux_output_stage_track $net]
                kumux_output_stage_extend $net [kumux_output_stage_strip $name $j]
            }
            set x [kumux_output_stage_stub $name $j $side $target]
            kumux_via1 $x $target
        }
    }
}

proc kumux_output_stage_stripend {name side} {
    if {$side eq "n"} {
        return [kumux_output_stage_get $name top]
    }
    return [kumux_output_stage_get $name bottom]
}

# name w l nf gap x gate {even odd strips}
kumux_output_stage_row n 9.8 {
    XSN 4 0.15 1 0.6 - enb {vss gn}
    XSCN 1 0.15 1 0.7 - enb {vss vcn}
    XMCD 2 0.3 1 0.7 - vcn {vrn vcn}
    XMCR 10 0.3 6 0.7 - vrn {vss vrn}
    XIN 0.5 0.15 1 0.7 - en {vss enb}
    XMB 4 1 2 0.7 - vbn {vss pb}
    XMPS 2 1 1 0.7 - vbn {vss vcp}
    XMFP 4.15 1 5 0.7 - vbn {vss gp}
    XMCL 4 0.3 1 0 51.0 vcn {gn vdda}
}
kumux_output_stage_row p 6.7 {
    XMFN 10.38 0.5 10 0 - pb {vdda gn}
    XMCS 10 0.5 1 0.6 - pb {vdda vcn}
    XIP 1 0.15 1 0.6 - en {vdda enb}
    XMBD 10 0.5 4 0.6 - pb {vdda pb}
    XSB 2 0.15 1 0.6 - en {vdda pb}
    XSCP 1 0.15 1 0.6 - en {vdda vcp}
    XSP 4 0.15 1 0.6 - en {vdda gp}
    XMPR 8 0.3 3 0.6 - vrp {vdda vrp}
    XMPD 2 0.3 1 0 54.0 vcp {vrp vcp}
    XMPL 10 0.3 2 0 58.0 vcp {gp vss}
}

# compensation switches, east of the small rows
# with both channel nets off the rails, the even strips take stubs from the gate side and
# the odd strips a via at mid-height and a riser beyond the device, because two stubs at
# the 0.44 um strip pitch of an L = 0.15 device would sit closer than metal2 allows
proc kumux_output_stage_switch {name polarity x w nf gatenet nets} {
    global kumux_output_stage_nrail kumux_output_stage_prail
    if {$polarity eq "n"} {
        set y [expr {$kumux_output_stage_nrail + $w / 2.0 + 0.63}]
        kumux_output_stage_mos $name n $x $y $w 0.15 $nf 1 0 viagb 100
        set side n
    } else {
        set y [expr {$kumux_output_stage_prail - $w / 2.0 - 0.655}]
        kumux_output_stage_mos $name p $x $y $w 0.15 $nf 0 1 viagt 100
        set side s
    }
    kumux_output_stage_gate_strap $name $side $gatenet

    lassign $nets even odd
    set target [kumux_output_stage_track $even]
    for {set j 0} {$j <= $nf} {incr j 2} {
        kumux_via1 [kumux_output_stage_stub $name $j $side $target] $target
        kumux_output_stage_extend $even [kumux_output_stage_strip $name $j]
    }

    set middle [expr {([kumux_output_stage_get $name bottom] + [kumux_output_stage_get $name top]) / 2.0}]
    set riser [expr {[kumux_output_stage_strip $name $nf] + 0.9}]
    for {set j 1} {$j <= $nf} {incr j 2} {
        kumux_via1 [kumux_output_stage_strip $name $j] $middle
    }
    kumux_rect metal2 [expr {[kumux_output_stage_strip $name 1] - 0.16}] [expr {$middle - 0.16}] \
        [expr {$riser + 0.16}] [expr {$middle + 0.16}]
    set target [kumux_output_stage_track $odd]
    kumux_rect metal2 [expr {$riser - 0.16}] $middle [expr {$riser + 0.16}] $target
    kumux_via1 $riser $target
    kumux_output_stage_extend $odd $riser
}

# the series switches are drawn as two single-finger halves each, because the kit
# generator puts every second gate contact of an L = 0.15 device on the rail side
kumux_output_stage_row n 0 {XFN 0.5 0.15 1 0 82.0 fast {vss fastb}}
kumux_output_stage_switch XS1A n 85.0 10 1 fastb {m1b m1}
kumux_output_stage_switch XS1B n 88.0 10 1 fastb {m1b m1}
kumux_output_stage_switch XS1S n 91.0 2 1 fast {m1b gn}
kumux_output_stage_row p 0 {XFP 1 0.15 1 0 95.0 fast {vdda fastb}}
kumux_output_stage_switch XS2A n 104.0 10 1 fastb {m2b m2}
kumux_output_stage_switch XS2B n 107.0 10 1 fastb {m2b m2}
kumux_output_stage_switch XS2S p 111.0 2 1 fastb {m2b gp}

# one well over the vdda group
kumux_rect nwell \
    [expr {[kumux_output_stage_get XMFN x] - [kumux_output_stage_get XMFN ringx] - 0.265}] \
    [expr {[kumux_output_stage_get XMFN y] - [kumux_output_stage_get XMFN ringy] - 0.265}] \
    [expr {[kumux_output_stage_get XMPR x] + [kumux_output_stage_get XMPR ringx] + 0.265}] \
    [expr {$kumux_output_stage_prail + 0.265}]

# tracks, stretched to their trunks and pins
set kumux_output_stage_span(gn) [concat $kumux_output_stage_span(gn) 0.5]
set kumux_output_stage_span(gp) [concat $kumux_output_stage_span(gp) 65.0 77.2]
set kumux_output_stage_span(pb) [concat $kumux_output_stage_span(pb) 48.5]
lappend kumux_output_stage_span(vbn) $kumux_output_stage_width
lappend kumux_output_stage_span(en) $kumux_output_stage_width
lappend kumux_output_stage_span(fast) $kumux_output_stage_width
lappend kumux_output_stage_span(m1) 79.5
lappend kumux_output_stage_span(m1b) 80.5
lappend kumux_output_stage_span(m2) 69.0
lappend kumux_output_stage_span(m2b) 100.35
foreach kumux_output_stage_net $kumux_output_stage_tracks {
    set kumux_output_stage_y [kumux_output_stage_track $kumux_output_stage_net]
    set kumux_output_stage_xs [lsort -real $kumux_output_stage_span($kumux_output_stage_net)]
    kumux_rect metal1 [expr {max(0.0, [lindex $kumux_output_stage_xs 0] - 0.16)}] \
        [expr {$kumux_output_stage_y - 0.16}] \
        [expr {min($kumux_output_stage_width, [lindex $kumux_output_stage_xs end] + 0.16)}] \
        [expr {$kumux_output_stage_y + 0.16}]
}
kumux_via1 1.0 [kumux_output_stage_track gn]
kumux_via1 76.8 [kumux_output_stage_track gp]
kumux_rect metal2 65.0 [kumux_output_stage_track gp] 66.0 81.25
kumux_output_stage_array via1 metal1 metal2 65.2 [expr {[kumux_output_stage_track gp] - 0.13}] \
    65.8 [expr {[kumux_output_stage_track gp] + 0.13}]
kumux_rect metal2 47.5 [kumux_output_stage_track pb] 48.5 $kumux_output_stage_height
kumux_output_stage_array via1 metal1 metal2 47.7 [expr {[kumux_output_stage_track pb] - 0.13}] \
    48.3 [expr {[kumux_output_stage_track pb] + 0.13}]

# nulling resistors, out from below, the bottom plates above
foreach {kumux_output_stage_name kumux_output_stage_x} {XR1 5.6 XR2 69.0} {
    set kumux_output_stage_y [expr {$kumux_output_stage_nrail + 3.07}]
    kumux_generated $kumux_output_stage_name sky130_fd_pr__res_high_po_5p73 \
        $kumux_output_stage_x $kumux_output_stage_y l 0.85 viagb 100
    kumux_output_stage_array via1 metal1 metal2 [expr {$kumux_output_stage_x - 2.6}] \
        [expr {$kumux_output_stage_y - 2.2}] [expr {$kumux_output_stage_x + 2.6}] [expr {$kumux_output_stage_y - 0.7}]
    kumux_rect metal2 [expr {$kumux_output_stage_x - 2.7}] 25.5 \
        [expr {$kumux_output_stage_x + 2.7}] [expr {$kumux_output_stage_y - 0.7}]
    kumux_output_stage_array via1 metal1 metal2 [expr {$kumux_output_stage_x - 2.6}] \
        [expr {$kumux_output_stage_y + 0.6}] [expr {$kumux_output_stage_x + 2.6}] [expr {$kumux_output_stage_y + 2.2}]
    kumux_rect metal2 [expr {$kumux_output_stage_x - 0.5}] [expr {$kumux_output_stage_y + 0.6}] \
        [expr {$kumux_output_stage_x + 0.5}] 63.45
}

# miller capacitors, each reached from the west through its own via stacks
set kumux_output_stage_capy 71.85
foreach kumux_output_stage_name {XC1A XC1B XC2A XC2B} kumux_output_stage_x {19.2 51.8 84.4 117.0} {
    kumux_generated $kumux_output_stage_name sky130_fd_pr__cap_mim_m3_1 \
        $kumux_output_stage_x $kumux_output_stage_capy w 27.3 l 27.3
    set kumux_output_stage_west [expr {$kumux_output_stage_x - 17.5}]
    set kumux_output_stage_top [expr {$kumux_output_stage_capy + 8.0}]
    kumux_rect metal4 $kumux_output_stage_west $kumux_output_stage_top \
        [expr {$kumux_output_stage_x - 14.0}] [expr {$kumux_output_stage_top + 4.0}]
    kumux_rect metal3 $kumux_output_stage_west $kumux_output_stage_top \
        [expr {$kumux_output_stage_west + 1.7}] [expr {$kumux_output_stage_top + 4.0}]
    kumux_output_stage_array via3 metal3 metal4 [expr {$kumux_output_stage_west + 0.2}] \
        [expr {$kumux_output_stage_top + 2.2}] [expr {$kumux_output_stage_west + 1.5}] [expr {$kumux_output_stage_top + 3.7}]
    kumux_output_stage_array via2 metal2 metal3 [expr {$kumux_output_stage_west + 0.2}] \
        [expr {$kumux_output_stage_top + 0.4}] [expr {$kumux_output_stage_west + 1.5}] [expr {$kumux_output_stage_top + 1.4}]
    set kumux_output_stage_bottom [expr {$kumux_output_stage_capy - 12.0}]
    kumux_rect metal3 $kumux_output_stage_west $kumux_output_stage_bottom \
        [expr {$kumux_output_stage_x - 14.5}] [expr {$kumux_output_stage_bottom + 4.0}]
    kumux_output_stage_array via2 metal2 metal3 [expr {$kumux_output_stage_west + 0.2}] \
        [expr {$kumux_output_stage_bottom + 2.6}] [expr {$kumux_output_stage_west + 1.5}] [expr {$kumux_output_stage_bottom + 3.6}]
}
kumux_rect metal2 0.5 80.25 36.0 81.25
kumux_rect metal2 65.0 80.25 101.2 81.25
kumux_rect metal2 99.5 80.25 100.5 $kumux_output_stage_height

# bottom plates: units a on their nulling resistors, units b to their switches
kumux_rect metal2 1.9 62.45 6.1 63.45
kumux_rect metal2 67.1 62.45 69.5 63.45
kumux_via1 69.0 [kumux_output_stage_track m2]
kumux_rect metal2 99.7 [kumux_output_stage_track m2b] 101.0 62.45
kumux_via1 100.35 [kumux_output_stage_track m2b]

# m1 and m1b reach the switches on wide metal1 under the capacitors, because the
# pb and gp risers block metal2 there and the feeders sit in series with the switch
kumux_output_stage_array via1 metal1 metal2 5.2 58.2 6.0 58.8
kumux_rect metal1 5.1 58.1 79.9 58.9
kumux_output_stage_array via1 metal1 metal2 79.2 58.2 79.8 58.8
kumux_rect metal2 79.2 [kumux_output_stage_track m1] 79.8 58.8
kumux_via1 79.5 [kumux_output_stage_track m1]
kumux_rect metal2 34.5 59.3 35.8 62.45
kumux_output_stage_array via1 metal1 metal2 34.7 59.4 35.6 60.0
kumux_rect metal1 34.6 59.3 80.9 60.1
kumux_output_stage_array via1 metal1 metal2 80.2 59.4 80.8 60.0
kumux_rect metal2 80.2 [kumux_output_stage_track m1b] 80.8 60.0
kumux_via1 80.5 [kumux_output_stage_track m1b]

# vdda rail, north strap and the feed of XMRP
kumux_rect metal1 0 [expr {$kumux_output_stage_prail - 0.115}] \
    $kumux_output_stage_width [expr {$kumux_output_stage_prail + 1.3}]
kumux_rect metal1 0 [expr {$kumux_output_stage_height - 3.0}] \
    $kumux_output_stage_width $kumux_output_stage_height
kumux_rect metal1 0 $kumux_output_stage_prail 0.4 $kumux_output_stage_height
kumux_rect metal1 [expr {$kumux_output_stage_width - 2.0}] $kumux_output_stage_prail \
    $kumux_output_stage_width $kumux_output_stage_height
kumux_output_stage_array via1 metal1 metal2 74.0 56.6 74.6 57.5

# pins
set kumux_output_stage_h $kumux_output_stage_height
set kumux_output_stage_w $kumux_output_stage_width
set kumux_output_stage_vbn [format %.3f [kumux_output_stage_track vbn]]
set kumux_output_stage_en [format %.3f [kumux_output_stage_track en]]
set kumux_output_stage_fast [format %.3f [kumux_output_stage_track fast]]
set kumux_output_stage_pins [dict create \
    vss [list metal1 0 0 $kumux_output_stage_w 3.0] \
    vdda [list metal1 0 [expr {$kumux_output_stage_h - 3.0}] $kumux_output_stage_w $kumux_output_stage_h] \
    gn [list metal2 0.5 [expr {$kumux_output_stage_h - 1.0}] 1.5 $kumux_output_stage_h] \
    pb [list metal2 47.5 [expr {$kumux_output_stage_h - 1.0}] 48.5 $kumux_output_stage_h] \
    gp [list metal2 99.5 [expr {$kumux_output_stage_h - 1.0}] 100.5 $kumux_output_stage_h] \
    out [list metal2 42.5 0 52.5 2.0] \
    vdda_out [list metal2 53.6 0 71.8 2.8] \
    vbn [list metal2 [expr {$kumux_output_stage_w - 1.0}] [expr {$kumux_output_stage_vbn - 0.5}] \
        $kumux_output_stage_w [expr {$kumux_output_stage_vbn + 0.5}]] \
    en [list metal2 [expr {$kumux_output_stage_w - 1.0}] [expr {$kumux_output_stage_en - 0.5}] \
        $kumux_output_stage_w [expr {$kumux_output_stage_en + 0.5}]] \
    fast [list metal2 [expr {$kumux_output_stage_w - 1.0}] [expr {$kumux_output_stage_fast - 0.5}] \
        $kumux_output_stage_w [expr {$kumux_output_stage_fast + 0.5}]]]
kumux_via1 [expr {$kumux_output_stage_w - 0.5}] $kumux_output_stage_vbn
kumux_via1 [expr {$kumux_output_stage_w - 0.5}] $kumux_output_stage_en
kumux_via1 [expr {$kumux_output_stage_w - 0.5}] $kumux_output_stage_fast
dict for {kumux_output_stage_name kumux_output_stage_pin} $kumux_output_stage_pins {
    kumux_rect {*}$kumux_output_stage_pin
    set kumux_output_stage_layer [lindex $kumux_output_stage_pin 0]
    label $kumux_output_stage_name center $kumux_output_stage_layer
}

select clear
box 0 0 0 0
units {*}$kumux_output_stage_units

set ::kumux_pins(kumux_output_stage) $kumux_output_stage_pins
