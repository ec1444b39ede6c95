kumux model fit: buffer steps in unity gain at 10 pF, large on the signal side, small on the reference side
.include $header
.include $netlist
.param fast=$fast

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {fast * vdd}
iref vdda iref 10u
vsig sense_sig 0 pwl(0 $low $rise $low $rise_end $high $fall $high $fall_end $low)
vref sense_ref 0 pwl(0 $small_low $rise $small_low $rise_end $small_high $fall $small_high $fall_end $small_low)
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref en fast vbn vdda vdda vdda 0 kumux_core
cload_sig out_sig 0 10p
cload_ref out_ref 0 10p

.save v(out_sig) v(out_ref)
.control
tran 1n $stop 0 1n
write core_step.raw
.endc
.end
