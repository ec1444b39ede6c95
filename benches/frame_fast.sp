kumux frame_fast: alternating frame at 40 MHz after a wake, an awake one, then re-read with 75 ns slots
.param cload=10p
.param fast=1
.param supply_start=0 supply_ramp=20n

* the sequencer's timing at a 25 ns clock with fast high: the trigger at 200 ns is captured
* at the clock edge at 225 ns and wakes the circuit, slot 0 of the wake frame starts 24 clocks
* after the hold, at 851 ns, the awake frame reads from 1351 ns and the re-read from 2051 ns
.param wake_at=226n
.param clock=25n lead=24 reread=75n
.include benches/frame_sources.spice

* range ends alternating, reference at the baseline
vhigh high 0 1.3
vlow low 0 0.9
vs0 src0 high 0
vs1 src1 low 0
vs2 src2 high 0
vs3 src3 low 0
vs4 src4 high 0
vs5 src5 low 0
vs6 src6 high 0
vs7 src7 low 0
vs8 src8 high 0
vs9 src9 low 0
vs10 src10 high 0
vs11 src11 low 0
vs12 src12 high 0
vs13 src13 low 0
vs14 src14 high 0
vs15 src15 low 0
vsref src_ref low 0

.save v(out_sig) v(out_ref) v(valid)
+ v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11)
+ v(sel12) v(sel13) v(sel14) v(sel15)
* to the end of the re-read, end_c
.tran 1n 3255n 0 1n uic
.control
run
write frame_fast.raw
.endc
.end
