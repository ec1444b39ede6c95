kumux power_fast: the whole circuit reads an alternating frame at 40 MHz after a wake, then an awake one
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n
.param fast=1

* edge n at 25 ns + 25 ns n; the trigger captured at edge 8 wakes the circuit and slot 0 of the
* wake frame starts 24 clocks after the hold, at edge 33; the trigger captured at edge 50, a
* clock after the wake frame ends, starts the awake frame, whose slot 0 starts at edge 53
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 11.5n 25n 70)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 205n 0 206n {vddd} 235n {vddd} 236n 0
+ 1260n 0 1261n {vddd} 1280n {vddd} 1281n 0)
vsleep sleep_src 0 0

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

.save v(out_sig) v(out_ref) v(valid) v(busy) i(vdda) i(vddd)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6)
+ v(xdut.sel7) v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12)
+ v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
* time steps of at most 2 ns; the flops' edges take far smaller ones
.tran 1n 1760n 0 2n uic
.control
run
write power_fast.raw
.endc
.end
