.subckt kumux in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ out_sig out_ref iref clk rst_n trig sleep fast busy token_out wake valid vdda vddd vss

xsequencer clk rst_n trig sleep fast smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel_ref wake valid busy token_out vddd vss kumux_sequencer

* channels and bus loads
xarray in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda vss kumux_array

* buffers and bias, loops closed at the output pins
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda
+ vdda vdda vss kumux_core
.ends kumux
