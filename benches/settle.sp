kumux settle: falling then rising 0.4 V step between neighbouring channels, 200 ns slots
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n

* the wake frame runs at 20 MHz (edge n at 25 ns + 50 ns n, trigger captured at edge 4) up to
* slot 1 at edge 18, 925 ns; slot 0 is already settled through the lead-in, so only slots 1
* and 2 are stretched to 200 ns, slot 2 starting at 1125 ns
vclk_fast clk_mid 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 18)
vclk_slow clk_src clk_mid pulse(0 {vddd} 925n 1n 1n 99n 200n 3)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 200n 0 201n {vddd} 250n {vddd} 251n 0)
vsleep sleep_src 0 0

vhigh high 0 1.3
vlow low 0 0.9
vs0 src0 high 0
vs1 src1 low 0
vs2 src2 high 0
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
.tran 1n 1350n 0 1n uic
.control
run
write settle.raw
.endc
.end
