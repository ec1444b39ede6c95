.subckt kumux_core sense_sig fb_sig out_sig sense_ref fb_ref out_ref iref en fast vbn vdda
+ vdda_out_sig vdda_out_ref vss
XBIAS iref en vbn vdda vss kumux_bias
XSIG sense_sig fb_sig out_sig vbn en fast vdda vdda_out_sig vss kumux_buffer
XREF sense_ref fb_ref out_ref vbn en fast vdda vdda_out_ref vss kumux_buffer
.ends kumux_core
