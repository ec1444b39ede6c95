kumux model fit: buffer static curve in unity gain
.include $header
.include $netlist

vdda vdda 0 {vdd}
ven en 0 {vdd}
iref vdda iref 10u
vsense sense 0 0.5
xcore sense out out sense out_ref out_ref iref en vbn vdda vdda vdda 0 kumux_core

.save v(sense) v(out)
.control
dc vsense $low $high $step
write core_dc.raw
.endc
.end
