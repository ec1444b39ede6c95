kumux wake: first sample after a trigger from sleep against an awake read, buses started at vss and at vdd
.include benches/kumux_fixture.spice
.param cload=10p
.param fast=0
.param bus_high=0
* supplies already up at the start, so the buses hold their starting rail
* without forward-biasing the switches' junctions to a well still at 0 V
.param supply_ramp=1n supply_start=1

* edge n at 25 ns + 50 ns n; the trigger captured at edge 4 wakes the circuit, slot 0 of the
* wake frame starts at edge 17 and the frame ends at edge 33; the trigger captured at edge 35
* starts an awake frame of the same inputs, whose slot 0 starts at edge 38
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 40)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0
+ 1750n 0 1751n {vddd} 1800n {vddd} 1801n 0)
* sleep falls after the first trigger, so the wake frame ends awake
vsleep sleep_src 0 pwl(0 {vddd} 300n {vddd} 301n 0)

vhigh high 0 1.3
vlow low 0 0.9
vs0 src0 high 0
vs1 src1 low 0
vs2 src2 low 0
vs3 src3 low 0
vs4 src4 low 0
vs5 src5 low 0
vs6 src6 low 0
vs7 src7 low 0
vs8 src8 low 0
vs9 src9 low 0
vs10 src10 low 0
vs11 src11 low 0
vs12 src12 low 0
vs13 src13 low 0
vs14 src14 low 0
vs15 src15 low 0
vsref src_ref low 0

* the undriven buses of a sleeping circuit, at one rail or the other
.ic v(xdut.sense_sig)={bus_high*vdd} v(xdut.sense_ref)={bus_high*vdd}
+ v(xdut.force_sig)={bus_high*vdd} v(xdut.force_ref)={bus_high*vdd}

.save v(out_sig) v(out_ref) v(valid) v(trig) v(xdut.sel1)
* time steps of at most 2 ns; the flops' edges take far smaller ones
.tran 1n 1980n 0 2n uic
.control
run
write wake_low.raw
* the awake read of the first run serves both, so the second stops after slot 0
alterparam bus_high=1
reset
tran 1n 960n 0 2n uic
write wake_high.raw
.endc
.end
