kumux powerdown: asleep with the clock running at 20 MHz, then at 40 MHz with fast high, then a trigger that must wake it
.include benches/kumux_fixture.spice
.param cload=10p supply_ramp=20n
.param fast=0

* 20 MHz: edge n at 25 ns + 50 ns n, to 2100 ns; fast rises at 2110 ns, asleep
* 40 MHz: edge m at 2125 ns + 25 ns m; the trigger captured at edge 48 wakes the circuit
* current averaged over the microsecond before fast rises, and over the one before the trigger
.param fast_at=2110n
vclk_slow clk_mid 0 pulse(0 {vddd} 25n 1n 1n 24n 50n 42)
vclk_fast clk_src clk_mid pulse(0 {vddd} 2125n 1n 1n 11.5n 25n 52)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
vtrig trig_src 0 pwl(0 0 3310n 0 3311n {vddd} 3330n {vddd} 3331n 0)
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

.save v(wake) v(trig) v(fast) i(vdda) i(vddd)
* time steps of at most 2 ns; the flops' edges take far smaller ones
.tran 1n 3400n 0 2n uic
.control
run
write powerdown.raw
.endc
.end
