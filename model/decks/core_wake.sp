kumux model fit: buffer start-up from power-down at 10 pF
.include $header
.include $netlist
.param fast=$fast

vdda vdda 0 {vdd}

* enable and bench reference rise together, as wake gates the reference in the whole circuit
ven en 0 pwl(0 0 $wake 0 $wake_end {vddd})
vfast fast 0 {fast * vdd}
iwake vdda iref pwl(0 0 $wake 0 $wake_end 10u)

vsig sense_sig 0 $high
vref sense_ref 0 $low
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref en fast vbn vdda vdda vdda 0 kumux_core
cload_sig out_sig 0 10p
cload_ref out_ref 0 10p

.save v(out_sig) v(out_ref)
.control
tran 1n $stop 0 1n
write core_wake.raw
.endc
.end
