# a second source in the same session would draw the cell again
if {[info exists ::kumux_pins(kumux_bias)]} return

source [file join [file dirname [info script]] kumux_draw.tcl]

load kumux_bias -silent
set kumux_bias_units [units]
units microns
select clear

set kumux_bias_width 15.2
set kumux_bias_height 20.0

# devices, origins in um
kumux_generated XSI sky130_fd_pr__nfet_01v8 2.6 6.215 \
    w 4 l 0.15 nf 1 topc 1 botc 0 viagb 100
kumux_generated XMN sky130_fd_pr__nfet_01v8 6.25 6.215 \
    w 4 l 1 nf 1 topc 1 botc 0 viagb 100
kumux_generated XIN sky130_fd_pr__nfet_01v8 9.9 4.465 \
    w 0.5 l 0.15 nf 1 topc 1 botc 0 viagb 100
kumux_generated XSN sky130_fd_pr__nfet_01v8 13.1 4.715 \
    w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100
# above the clamp, so the inverter output drops straight onto its gate
kumux_generated XIP sky130_fd_pr__pfet_01v8 11.6 15.42 \
    w 1 l 0.15 nf 1 topc 0 botc 1 viagt 100

# bias and enable buses
kumux_rect metal2 0 10.0 $kumux_bias_width 11.0
kumux_rect metal2 0 12.0 $kumux_bias_width 13.0

# guard rings and sources to vss
kumux_rect metal1 1.835 2.9 3.365 3.6
kumux_rect metal1 5.06 2.9 7.44 3.6
kumux_rect metal1 9.135 2.9 10.665 3.6
kumux_rect metal1 12.335 2.9 13.865 3.6
kumux_rect metal1 5.49 3.6 5.72 4.2
kumux_rect metal1 9.565 3.6 9.795 4.2
kumux_rect metal1 12.765 3.6 12.995 4.2

# ring and source of XIP to vdda
kumux_rect metal1 10.835 16.6 12.365 17.0
kumux_rect metal1 11.265 16.0 11.495 16.5

# iref down the west side to the XSI source
kumux_rect metal2 0.5 16.3 1.5 $kumux_bias_height
kumux_via1 1 16.48
kumux_rect metal1 0.85 5.0 1.15 16.61
kumux_rect metal1 0.85 5.0 2.495 5.3

# XSI drain and XMN diode to vbn
kumux_via1 2.82 7.53
kumux_rect metal2 2.66 7.37 2.98 10.0
kumux_rect metal1 6.65 7.9 7.01 8.45
kumux_rect metal1 6.1 8.22 6.4 10.63
kumux_via1 6.25 10.5

# XSN drain, stepped out of the way of the enb via
kumux_via1 13.32 4.245
kumux_rect metal2 13.16 4.085 14.0 4.405
kumux_rect metal2 13.7 4.085 14.0 10.0

# en to the gates of XSI, XIN and XIP
kumux_rect metal1 2.45 8.22 2.75 12.63
kumux_via1 2.6 12.5
kumux_rect metal1 9.75 4.72 10.05 12.63
kumux_via1 9.9 12.5
kumux_rect metal1 11.45 12.37 11.75 14.895
kumux_via1 11.6 12.5

# enb from both inverter drains to the clamp gate
kumux_via1 10.12 4.305
kumux_rect metal2 9.96 4.145 10.28 7.3
kumux_rect metal2 9.96 6.99 13.26 7.31
kumux_via1 13.1 7.15
kumux_rect metal1 12.95 5.22 13.25 15.82
kumux_rect metal1 11.705 15.52 13.25 15.82

# supply straps and pins
kumux_rect metal1 0 0 $kumux_bias_width 3.0
label vss center metal1
kumux_rect metal1 0 17.0 $kumux_bias_width $kumux_bias_height
label vdda center metal1
kumux_rect metal2 0.5 19.0 1.5 $kumux_bias_height
label iref center metal2
foreach {kumux_bias_pin kumux_bias_low kumux_bias_high} {vbn 10.0 11.0 en 12.0 13.0} {
    kumux_rect metal2 0 $kumux_bias_low 1.0 $kumux_bias_high
    label $kumux_bias_pin center metal2
    kumux_rect metal2 [expr {$kumux_bias_width - 1.0}] $kumux_bias_low \
        $kumux_bias_width $kumux_bias_high
    label $kumux_bias_pin center metal2
}

select clear
box 0 0 0 0
units {*}$kumux_bias_units

set ::kumux_pins(kumux_bias) [dict create \
    vss  [list metal1 0 0 $kumux_bias_width 3.0] \
    vdda [list metal1 0 17.0 $kumux_bias_width $kumux_bias_height] \
    iref [list metal2 0.5 19.0 1.5 $kumux_bias_height] \
    vbn  [list metal2 0 10.0 $kumux_bias_width 11.0] \
    en   [list metal2 0 12.0 $kumux_bias_width 13.0]]
