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

* channel 0 and the reference channel, each selected onto its loaded bus as in a read;
* the reference holds a settled 0.9 V, for the pedestal alone
vstill still 0 0.9
rstill still in_ref 1k
vrest rest 0 0.9
voff off 0 0
von on 0 {vddd}
xarray in rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest in_ref
+ smp on off off off off off off off off off off off off off off off on
+ en force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array

.control
save v(xarray.hold0) v(xarray.hold_ref) v(in)
tran 0.05n 140n

* tracking time constant from the 10 % and 1 % points of the step
meas tran t10 when v(xarray.hold0)=0.94 fall=1
meas tran t01 when v(xarray.hold0)=0.904 fall=1
let tau = (t01-t10)/ln(10)*1e9
meas tran held find v(xarray.hold0) at=130n
meas tran still find v(xarray.hold_ref) at=130n
let error = (held-0.9)*1e3
let pedestal = (still-0.9)*1e3
let settling = (held-still)*1e3
echo "track_tau_ns = $&tau"
echo "acq_error_mv = $&error"
echo "pedestal_mv = $&pedestal"
echo "settling_error_mv = $&settling"
.endc
.end
