kumux wake: first sample after a trigger from sleep against an awake read, buses started at vss and at vdd
.param cload=10p
.param fast=0
.param bus_high=0
* supplies already up at the start, so the buses hold their starting rail
* without forward-biasing the switches' junctions to a well still at 0 V
.param supply_start=1 supply_ramp=1n

* the sequencer's timing of the wake bench that held it: the trigger at 200 ns is captured at
* the clock edge at 225 ns and wakes the circuit, slot 0 of the wake frame starts at 876 ns,
* and the awake frame that follows reads the same inputs from 1876 ns. sleep falls during the
* wake frame in that bench, so the frame ends awake
.param wake_at=226n
.param clock=50n lead=12 reread=75n
.include benches/frame_sources.spice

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
.ic v(sense_sig)={bus_high*vdd} v(sense_ref)={bus_high*vdd}
+ v(force_sig)={bus_high*vdd} v(force_ref)={bus_high*vdd}

.save v(out_sig) v(out_ref) v(valid) v(trig) v(sel1)
* to slot 1 of the awake frame
.tran 1n 1930n 0 1n uic
.control
run
write wake_low.raw
* the awake read of the first run serves both, so the second stops after slot 0
alterparam bus_high=1
reset
tran 1n 930n 0 1n uic
write wake_high.raw
.endc
.end
