kumux overload: a dead strip at 0 V and a saturated shaper at vdd, read at 20 MHz
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n

* edge n at 25 ns + 50 ns n; trigger at edge 4 wakes the circuit, slots 0 to 15 from edge 17
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 34)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0)
vsleep sleep_src 0 0

* slot 4 follows the dead strip and slot 2 the same step from a normal channel;
* slot 8 follows the saturated shaper and slot 6 the same step from a normal channel
vhigh high 0 1.3
vlow low 0 0.9
vs0 src0 low 0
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
+ v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14)
+ v(xdut.sel15)
.tran 1n 1700n 0 1n uic
.control
run
write overload.raw
.endc
.end
