kumux channel acquisition
vdda vdda 0 {vdd}

* bench bias
ibias vdda vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* late input step, 1.3 V to 0.9 V at 60 ns, 40 ns before the hold
vsrc src 0 pwl(0 1.3 60n 1.3 61n 0.9)
rsrc src in 1k

vsmp smp 0 pwl(0 {vddd} 100n {vddd} 100.1n 0)
ven en 0 {vddd}
vsel sel 0 0
cforce force 0 80f
csense sense 0 80f
xdut in smp sel en force sense vbn vdda 0 kumux_channel

* same channel with a settled 0.9 V input, for the pedestal alone
vstill still 0 0.9
rstill still in2 1k
cforce2 force2 0 80f
csense2 sense2 0 80f
xstill in2 smp sel en force2 sense2 vbn vdda 0 kumux_channel

.control
save v(xdut.hold) v(xstill.hold) v(in)
tran 0.05n 140n

* tracking time constant from the 10 % and 1 % points of the step
meas tran t10 when v(xdut.hold)=0.94 fall=1
meas tran t01 when v(xdut.hold)=0.904 fall=1
let tau = (t01-t10)/ln(10)*1e9
meas tran held find v(xdut.hold) at=130n
meas tran still find v(xstill.hold) at=130n
let error = (held-0.9)*1e3
let pedestal = (still-0.9)*1e3
let settling = (held-still)*1e3
echo "track_tau_ns = $&tau"
echo "acq_error_mv = $&error"
echo "pedestal_mv = $&pedestal"
echo "settling_error_mv = $&settling"
.endc
.end
