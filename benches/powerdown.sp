kumux powerdown: asleep with the clock running, then a trigger that must wake it
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n
.param fast=0

* edge n at 25 ns + 50 ns n; current averaged over the microsecond before the trigger,
* which is captured at edge 42 and wakes the circuit at edge 43
vclk clk_src 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 46)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 2100n 0 2101n {vddd} 2150n {vddd} 2151n 0)
vsleep sleep_src 0 {vddd}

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

.save v(wake) v(trig) i(vdda) i(vddd)
* time steps of at most 2 ns; the flops' edges take far smaller ones
.tran 1n 2300n 0 2n uic
.control
run
write powerdown.raw
.endc
.end
