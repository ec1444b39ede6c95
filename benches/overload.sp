kumux overload: a dead strip at 0 V, a saturated shaper at vdd and an input that fell in sleep
.param cload=10p supply_start=0 supply_ramp=20n
.param fast=0

* the sequencer's timing of the overload bench that held it: channel 0 falls 200 ns before the
* trigger, which is captured at the clock edge at 425 ns and wakes the circuit, so slot 0 of the
* wake frame starts at 1076 ns and slot 8 at 1476 ns
.param wake_at=426n
.param clock=50n lead=12 reread=75n
.include benches/frame_sources.spice

* slot 0 holds the channel that fell in sleep and slot 1 one that stayed at 0.9 V;
* slot 4 follows the dead strip and slot 2 the same step from a normal channel;
* slot 8 follows the saturated shaper and slot 6 the same step from a normal channel
vhigh high 0 1.3
vlow low 0 0.9
vs0 src0 0 pwl(0 1.3 225n 1.3 226n 0.9)
vs1 src1 low 0
vs2 src2 high 0
vs3 src3 0 0
vs4 src4 high 0
vs5 src5 high 0
vs6 src6 low 0
* the saturated shaper follows the supply as it powers up
vs7 src7 0 pwl(0 0 {supply_ramp} {vdd})
vs8 src8 low 0
vs9 src9 low 0
vs10 src10 low 0
vs11 src11 low 0
vs12 src12 low 0
vs13 src13 low 0
vs14 src14 low 0
vs15 src15 low 0
vsref src_ref low 0

.save v(out_sig) v(out_ref) v(valid)
+ v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8)
.tran 1n 1520n 0 1n uic
.control
run
write overload.raw
.endc
.end
