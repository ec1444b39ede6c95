kumux sleepmove: an input that falls during sleep against one that stayed, first frame after wake
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n

* edge n at 25 ns + 50 ns n; channel 0 falls 200 ns before the trigger, which is captured at
* edge 8 and wakes the circuit at edge 9, so slot 0 starts at edge 21 and slot 1 at edge 22
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 23)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 400n 0 401n {vddd} 450n {vddd} 451n 0)
vsleep sleep_src 0 {vddd}

vlow low 0 0.9
vs0 src0 0 pwl(0 1.3 225n 1.3 226n 0.9)
vs1 src1 low 0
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

.save v(out_sig) v(out_ref) v(valid) v(xdut.sel1)
.tran 1n 1175n 0 1n uic
.control
run
write sleepmove.raw
.endc
.end
