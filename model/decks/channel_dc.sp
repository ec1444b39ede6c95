kumux model fit: follower and bus static curve, hold switch closed
.include $header
.include $netlist

vdda vdda 0 {vdd}

* bench bias, the unit diode that kumux_bias copies
ibias vdda vbn 10u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

vin in 0 1.1
vsmp smp 0 {vddd}
ven en 0 {vddd}
vrest rest 0 1.1
vbase base 0 0.9
voff off 0 0
von on 0 {vddd}

* channel 0 selected onto its loaded bus, the others deselected
xarray in rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest base
+ smp on off off off off off off off off off off off off off off off on
+ en force sense force_ref sense_ref vbn vdda 0 kumux_array

.save v(in) v(sense)
.control
dc vin $low $high $step
write channel_dc.raw
.endc
.end
