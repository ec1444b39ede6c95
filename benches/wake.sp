kumux wake: first sample after a trigger from sleep, sense buses started at vss and at vdd
.include benches/kumux_fixture.spice
.param cload=10p
.param bus_high=0
* supplies already up at the start, so the buses hold their starting rail
* without forward-biasing the switches' junctions to a well still at 0 V
.param supply_ramp=1n supply_start=1

* edge n at 25 ns + 50 ns n; trigger at edge 4 wakes the circuit at edge 5, slot 0 starts at
* edge 17 and the clock then stops, so slot 0 lasts until the end and gives the settled read
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 18)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0)
vsleep sleep_src 0 {vddd}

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

.save v(out_sig) v(out_ref) v(valid) v(trig)
.tran 1n 2400n 0 1n uic
.control
run
write wake_low.raw
alterparam bus_high=1
reset
run
write wake_high.raw
.endc
.end
