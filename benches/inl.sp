kumux inl: sixteen evenly spaced levels read at 20 MHz in the first frame after a wake
.param cload=10p supply_start=0 supply_ramp=20n
.param fast=0

* the sequencer's timing of the inl bench that held it: the trigger captured at the clock edge
* at 225 ns wakes the circuit, and the frame read is that first frame, slots 0 to 15 from 876 ns
.param wake_at=226n
.param clock=50n lead=12 reread=75n
.include benches/frame_sources.spice

* 0.9 to 1.3 V in fifteen equal steps
vs0 src0 0 0.9
vs1 src1 0 {0.9 + 0.4 * 1 / 15}
vs2 src2 0 {0.9 + 0.4 * 2 / 15}
vs3 src3 0 {0.9 + 0.4 * 3 / 15}
vs4 src4 0 {0.9 + 0.4 * 4 / 15}
vs5 src5 0 {0.9 + 0.4 * 5 / 15}
vs6 src6 0 {0.9 + 0.4 * 6 / 15}
vs7 src7 0 {0.9 + 0.4 * 7 / 15}
vs8 src8 0 {0.9 + 0.4 * 8 / 15}
vs9 src9 0 {0.9 + 0.4 * 9 / 15}
vs10 src10 0 {0.9 + 0.4 * 10 / 15}
vs11 src11 0 {0.9 + 0.4 * 11 / 15}
vs12 src12 0 {0.9 + 0.4 * 12 / 15}
vs13 src13 0 {0.9 + 0.4 * 13 / 15}
vs14 src14 0 {0.9 + 0.4 * 14 / 15}
vs15 src15 0 1.3
vsref src_ref 0 0.9

.save v(out_sig) v(out_ref) v(valid)
+ v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11)
+ v(sel12) v(sel13) v(sel14) v(sel15)
.tran 1n 1700n 0 1n uic
.control
run
write inl.raw
.endc
.end
