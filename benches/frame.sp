kumux frame: alternating frame at 20 MHz, then re-read with 75 ns slots
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n
.param fast=0

* 20 MHz: edge n at 25 ns + 50 ns n; wake frame from edge 4, measured frame from edge 35
* 75 ns: edge m at 2800 ns + 75 ns m; re-read from edge 1
vclk_fast clk_mid 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 55)
vclk_slow clk_src clk_mid pulse(0 {vddd} 2800n 1n 1n 36n 75n 21)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0
+ 1750n 0 1751n {vddd} 1800n {vddd} 1801n 0
+ 2830n 0 2831n {vddd} 2900n {vddd} 2901n 0)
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
+ v(clk) v(trig) v(wake) v(token_out) v(xdut.smp) v(xdut.sel_ref) v(xdut.sel0)
+ v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14)
+ v(xdut.sel15)
* time steps of at most 2 ns; the flops' edges take far smaller ones
.tran 1n 4325n 0 2n uic
.control
run
write frame.raw
.endc
.end
