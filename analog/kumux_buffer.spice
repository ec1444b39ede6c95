.subckt kumux_buffer in fb out vbn en fast vdda vdda_out vss

* the two error amplifiers sit side by side, because their offset difference sets iq
XEN in fb gn pb vdda vss kumux_error_amp
XEP in fb gp pb vdda vss kumux_error_amp

XOUT gn gp pb out vbn en fast vdda vdda_out vss kumux_output_stage

.ends kumux_buffer
