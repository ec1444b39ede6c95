kumux model: settling step on the transistors, two channels, reference, bus loads and core at 10 pF
.include $header
.include $netlist
.param fast=$fast

vdda vdda 0 {vdd}
iref vdda iref 10u
vwake wake 0 {vddd}
vfast fast 0 {fast * vddd}

* sequencer timing with 1 ns edges and $slot ns slots: hold, slot 0 on channel 0 (high),
* slot 1 on channel 1 (low) from 150 ns, slot 2 on channel 0 again; each select falls
* 0.5 ns after the next one rises (make before break)
vsmp smp 0 pwl(0 {vddd} 101n {vddd} 102n 0)
vvalid valid 0 pwl(0 0 110n 0 111n {vddd})
vsel_ref sel_ref 0 {vddd}
vsel0 sel0 0 pwl(0 {vddd} 150.5n {vddd} 151.5n 0 $back 0 $back_end {vddd})
vsel1 sel1 0 pwl(0 0 150n 0 151n {vddd} $back_late {vddd} $back_late_end 0)

vhigh high 0 1.3
vlow low 0 0.9
r0 high in0 1k
r1 low in1 1k
rref low in_ref 1k
vrest rest 0 0.9
voff off 0 0
xarray in0 in1 rest rest rest rest rest rest rest rest rest rest rest rest rest rest in_ref
+ smp sel0 sel1 off off off off off off off off off off off off off off sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda vdda vdda 0 kumux_core

cload_sig out_sig 0 10p
cload_ref out_ref 0 10p

.save v(out_sig) v(out_ref) v(valid) v(sel0) v(sel1)
.control
tran 1n $stop 0 1n
write settle_step.raw
.endc
.end
