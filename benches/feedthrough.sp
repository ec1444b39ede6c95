kumux feedthrough: 0.4 V step on channel 1 while it holds, read in slot 1 beside its quiet twin in slot 2
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n

* edge n at 25 ns + 50 ns n; trigger at edge 4, hold at edge 5, slots 1 and 2 from edges 18 and 19
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 20)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0)
vsleep sleep_src 0 0

vlow low 0 0.9
vs0 src0 low 0
vs1 src1 0 pwl(0 0.9 400n 0.9 401n 1.3)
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

.save v(out_sig) v(out_ref) v(valid) v(xdut.sel1) v(xdut.sel2)
.tran 1n 1020n 0 1n uic
.control
run
write feedthrough.raw
.endc
.end
