kumux model fit: buffer static curve in unity gain
.include $header
.include $netlist
.param fast=$fast

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {fast * vdd}
iref vdda iref 10u
vsense sense 0 0.5
xcore sense out out sense out_ref out_ref iref en fast vbn vdda vdda vdda 0 kumux_core

.save v(sense) v(out)
.control
dc vsense $low $high $step
write core_dc.raw
.endc
.end
