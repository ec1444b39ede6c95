kumux offset: every input and the reference at 1.1 V, read at 20 MHz
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n

* edge n at 25 ns + 50 ns n; the trigger captured at edge 4 wakes the circuit and the frame
* read is that first frame, slots 0 to 15 from edge 17
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 34)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0)
vsleep sleep_src 0 0

* every channel at the same level
vs0 src0 level 0
vs1 src1 level 0
vs2 src2 level 0
vs3 src3 level 0
vs4 src4 level 0
vs5 src5 level 0
vs6 src6 level 0
vs7 src7 level 0
vs8 src8 level 0
vs9 src9 level 0
vs10 src10 level 0
vs11 src11 level 0
vs12 src12 level 0
vs13 src13 level 0
vs14 src14 level 0
vs15 src15 level 0
vsref src_ref level 0
vlevel level 0 1.1

.save v(out_sig) v(out_ref) v(valid)
+ v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14)
+ v(xdut.sel15)
.tran 1n 1700n 0 1n uic
.control
run
write offset.raw
.endc
.end
