kumux inl: sixteen evenly spaced levels read at 20 MHz in the first frame after a wake
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n

* edge n at 25 ns + 50 ns n; the trigger captured at edge 4 wakes the circuit and the frame
* read is that first frame, slots 0 to 15 from edge 17
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 34)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0)
vsleep sleep_src 0 0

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
+ v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14)
+ v(xdut.sel15)
.tran 1n 1700n 0 1n uic
.control
run
write inl.raw
.endc
.end
