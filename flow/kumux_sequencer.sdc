current_design kumux_sequencer

# clock
# the 40 MHz mode is the tighter of the two, so the block is timed at its period
set period 25.0
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# chip-level interface
# the neighbouring logic runs on the same clock and is given 40 % of the period
set logic_inputs [get_ports {trig sleep}]
set logic_outputs [get_ports {valid busy token_out}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n trig sleep fast}]
set_input_delay -clock clk -max [expr {0.4 * $period}] $logic_inputs
set_input_delay -clock clk -min 1.0 $logic_inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] $logic_outputs
set_output_delay -clock clk -min 0.0 $logic_outputs

# rst_n falls at any time and is released through the two-flop synchroniser, so its
# own path keeps only a bound of one period and no hold check
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# fast changes only in reset or while asleep, when the gated clock is stopped, so no
# path from it is timed
set_false_path -from [get_ports fast]

# analogue outputs
# No flop receives smp, sel, sel_ref or wake, so each is bounded by its own delay from the
# clock edge that launches it. Between 0 and 5 ns, the ADC's sample 17.5 ns after a select
# edge still comes before the next edge of the 25 ns clock moves any of them.
set analogue_outputs [get_ports {smp sel[*] sel_ref wake}]
set_max_delay 5.0 -from [get_clocks clk] -to $analogue_outputs
set_min_delay 0.0 -from [get_clocks clk] -to $analogue_outputs

# analogue loads
# each of smp, sel and wake meets one first inverter in every channel it reaches (nfet
# 0.42/0.15 um, pfet 1/0.25 um). The charge that one channel's input draws over a 2 ns ramp
# from 0 V to the supply, Miller charge included, was simulated in ngspice and divided by
# the supply. It gave 2.0 fF at ss_cold, 2.2 fF at tt and 2.3 fF at ff_hot, so 2.4 fF is
# used at both corners. kumux_core's en, which wake also drives, gave 47 fF at tt and
# 58 fF at ff_hot.
set channel_input 0.0024
set core_enable 0.058
set_load [expr {17 * $channel_input}] [get_ports smp]
set_load [expr {17 * $channel_input + $core_enable}] [get_ports wake]
set_load $channel_input [get_ports {sel[*] sel_ref}]

# kept cells
# Yosys's keep means nothing to OpenROAD, whose remove_buffers and repair steps would take
# out or resize the select delays and the drivers, so they are marked dont_touch here. The
# flow reads this file once, and the mark travels with the design database after that.
set kept_cells {}
for {set k 0} {$k < 16} {incr k} {
    lappend kept_cells "g_select\\\[$k\\\].select_delay" "g_select\\\[$k\\\].select_or"
}
lappend kept_cells smp_driver wake_driver clock_gate

foreach name $kept_cells {
    set cell [get_cells $name]
    if {[llength $cell] != 1} {
        error "kept cell $name not found"
    }
    set_dont_touch $cell
}
