* one signal channel and the reference channel on their buses, with the bus loads,
* wire loads and the core; the deck drives smp, sel, in and in_ref
vdda vdda 0 {vdd}
ven en 0 {vddd}
iref vdda iref 10u

xch in smp sel en force_sig sense_sig vbn vdda 0 kumux_channel
xchref in_ref smp sel en force_ref sense_ref vbn vdda 0 kumux_channel
xload_sig force_sig vbn 0 kumux_bus_load
xload_ref force_ref vbn 0 kumux_bus_load
cwire_force_sig force_sig 0 80f
cwire_sense_sig sense_sig 0 80f
cwire_force_ref force_ref 0 80f
cwire_sense_ref sense_ref 0 80f

xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref en vbn vdda vdda vdda 0 kumux_core
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}
