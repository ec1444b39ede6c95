kumux model fit: pedestal of held channels against level, each read while selected
.include $header
.include $netlist

vdda vdda 0 {vdd}

* bench bias, the unit diode that kumux_bias copies
ibias vdda vbn 10u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* hold at 100 ns, then one level a channel, each channel selected in turn from one clock after the hold
ven en 0 {vddd}
vsmp smp 0 pwl(0 {vddd} 100n {vddd} 101n 0)
$inputs
$selects
vrest rest 0 1.1
vbase base 0 0.9
voff off 0 0

xarray in0 in1 in2 in3 in4 rest rest rest rest rest rest rest rest rest rest rest base
+ smp sel0 sel1 sel2 sel3 sel4 off off off off off off off off off off off off
+ en force sense force_ref sense_ref vbn vdda 0 kumux_array

.save $saves
.control
tran 1n $stop 0 1n
write pedestal.raw
.endc
.end
