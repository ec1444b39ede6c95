.subckt kumux_core sense_sig fb_sig out_sig sense_ref fb_ref out_ref iref en vbn vbp vdda vss
XBIAS iref en vbn vbp vdda vss kumux_bias
XSIG sense_sig fb_sig out_sig vbn vbp en vdda vss kumux_buffer
XREF sense_ref fb_ref out_ref vbn vbp en vdda vss kumux_buffer
.ends kumux_core
