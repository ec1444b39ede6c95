.subckt kumux in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ out_sig out_ref iref clk rst_n trig sleep busy token_out wake valid vdda vddd vss

xsequencer clk rst_n trig sleep smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel_ref wake valid busy token_out vddd vss kumux_sequencer

* signal channels
xch0 in0 smp sel0 wake force_sig sense_sig vbn vdda vss kumux_channel
xch1 in1 smp sel1 wake force_sig sense_sig vbn vdda vss kumux_channel
xch2 in2 smp sel2 wake force_sig sense_sig vbn vdda vss kumux_channel
xch3 in3 smp sel3 wake force_sig sense_sig vbn vdda vss kumux_channel
xch4 in4 smp sel4 wake force_sig sense_sig vbn vdda vss kumux_channel
xch5 in5 smp sel5 wake force_sig sense_sig vbn vdda vss kumux_channel
xch6 in6 smp sel6 wake force_sig sense_sig vbn vdda vss kumux_channel
xch7 in7 smp sel7 wake force_sig sense_sig vbn vdda vss kumux_channel
xch8 in8 smp sel8 wake force_sig sense_sig vbn vdda vss kumux_channel
xch9 in9 smp sel9 wake force_sig sense_sig vbn vdda vss kumux_channel
xch10 in10 smp sel10 wake force_sig sense_sig vbn vdda vss kumux_channel
xch11 in11 smp sel11 wake force_sig sense_sig vbn vdda vss kumux_channel
xch12 in12 smp sel12 wake force_sig sense_sig vbn vdda vss kumux_channel
xch13 in13 smp sel13 wake force_sig sense_sig vbn vdda vss kumux_channel
xch14 in14 smp sel14 wake force_sig sense_sig vbn vdda vss kumux_channel
xch15 in15 smp sel15 wake force_sig sense_sig vbn vdda vss kumux_channel

* reference channel
xchref in_ref smp sel_ref wake force_ref sense_ref vbn vdda vss kumux_channel

* bus loads
xload_sig force_sig vbn vss kumux_bus_load
xload_ref force_ref vbn vss kumux_bus_load

* buffers and bias, loops closed at the output pins
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake vbn vdda
+ vdda vdda vss kumux_core

* estimated wire load, 0.2 fF/um over 400 um each bus
cwire_force_sig force_sig vss 80f
cwire_sense_sig sense_sig vss 80f
cwire_force_ref force_ref vss 80f
cwire_sense_ref sense_ref vss 80f
.ends kumux
