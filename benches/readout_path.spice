* channel 0 and the reference channel selected on their buses, the other channels
* deselected at 1.1 V, with the wire loads and the core; the deck drives smp, sel, in and in_ref
vdda vdda 0 {vdd}
ven en 0 {vddd}
vfast fast 0 {fast * vddd}
iref vdda iref 10u
vrest rest 0 1.1
voff off 0 0

xarray in rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest in_ref
+ smp sel off off off off off off off off off off off off off off off sel
+ en force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array

xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref en fast vbn vdda vdda vdda 0 kumux_core
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}
