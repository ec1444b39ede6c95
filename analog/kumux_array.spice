.subckt kumux_array in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda vss

* one row at one pitch, the reference in the middle, so a linear gradient along the row
* gives it the mean offset of the signal channels

* dummy at the left end
* input, sample gate, select and sleep tie tied off, so its hold node follows its source to vss
xdummy_left vss vss vss vss force_sig sense_sig hold_dummy_left vbn vdda vss kumux_channel

* signal channels 0 to 7
xch0 in0 smp sel0 wake force_sig sense_sig hold0 vbn vdda vss kumux_channel
xch1 in1 smp sel1 wake force_sig sense_sig hold1 vbn vdda vss kumux_channel
xch2 in2 smp sel2 wake force_sig sense_sig hold2 vbn vdda vss kumux_channel
xch3 in3 smp sel3 wake force_sig sense_sig hold3 vbn vdda vss kumux_channel
xch4 in4 smp sel4 wake force_sig sense_sig hold4 vbn vdda vss kumux_channel
xch5 in5 smp sel5 wake force_sig sense_sig hold5 vbn vdda vss kumux_channel
xch6 in6 smp sel6 wake force_sig sense_sig hold6 vbn vdda vss kumux_channel
xch7 in7 smp sel7 wake force_sig sense_sig hold7 vbn vdda vss kumux_channel

* reference channel
xchref in_ref smp sel_ref wake force_ref sense_ref hold_ref vbn vdda vss kumux_channel

* signal channels 8 to 15
xch8 in8 smp sel8 wake force_sig sense_sig hold8 vbn vdda vss kumux_channel
xch9 in9 smp sel9 wake force_sig sense_sig hold9 vbn vdda vss kumux_channel
xch10 in10 smp sel10 wake force_sig sense_sig hold10 vbn vdda vss kumux_channel
xch11 in11 smp sel11 wake force_sig sense_sig hold11 vbn vdda vss kumux_channel
xch12 in12 smp sel12 wake force_sig sense_sig hold12 vbn vdda vss kumux_channel
xch13 in13 smp sel13 wake force_sig sense_sig hold13 vbn vdda vss kumux_channel
xch14 in14 smp sel14 wake force_sig sense_sig hold14 vbn vdda vss kumux_channel
xch15 in15 smp sel15 wake force_sig sense_sig hold15 vbn vdda vss kumux_channel

* dummy at the right end
xdummy_right vss vss vss vss force_sig sense_sig hold_dummy_right vbn vdda vss kumux_channel

* bus loads
xload_sig force_sig vbn vss kumux_bus_load
xload_ref force_ref vbn vss kumux_bus_load
.ends kumux_array
