yosys -import

set pdk_root $::env(PDK_ROOT)
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir  [expr {[info exists ::env(OUT_DIR)] ? $::env(OUT_DIR) : "build/sequencer"}]

if {![file readable $liberty]} {
    error "liberty not found: $liberty"
}

read_liberty -lib $liberty
read_slang rtl/kumux_sequencer.sv
hierarchy -check -top kumux_sequencer

# generic synthesis
synth -top kumux_sequencer -flatten
opt_clean -purge

# map to the kit
# the low-power isolation cells and probes are kept out of plain logic
set dont_use {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants and port feedthroughs
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
tee -o $out_dir/synth_stat.txt stat -liberty $liberty
write_verilog -noattr $out_dir/kumux_sequencer.v
