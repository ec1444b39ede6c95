export DESIGN_NAME = kumux_sequencer
export PLATFORM    = sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project  := $(abspath $(flow_dir)/..)
kit_lib  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
# the flow takes the project's own gate netlist in place of its synthesis, so the routed
# block holds the simulated cells. The RTL is listed only so that a change to it reruns the flow.
export SEQUENCER_NETLIST ?= $(project)/build/sequencer/kumux_sequencer.v
export SYNTH_NETLIST_FILES = $(SEQUENCER_NETLIST)
export VERILOG_FILES       = $(project)/rtl/kumux_sequencer.sv
export SDC_FILE            = $(flow_dir)/kumux_sequencer.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# tools on PATH
export OPENROAD_EXE := $(shell command -v openroad)
export OPENSTA_EXE  := $(shell command -v sta)
export YOSYS_EXE    := $(shell command -v yosys)

# floorplan and repair
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1

# the selects and smp leave through their own kept drivers, as in the simulated netlist
export DONT_BUFFER_PORTS = 1

# kept cells
export POST_PDN_TCL           = $(flow_dir)/pdn_connect.tcl
export PRE_CTS_TCL            = $(flow_dir)/pre_cts.tcl
export POST_CTS_TCL           = $(flow_dir)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# the clock tree
# the free-running clock reaches only the reset synchroniser, the trigger capture, the trigger
# latch and the clock gate, so the tree is built from the gated clock alone and clk keeps no
# buffer, delay buffer or clock load of the flow's. One clkbuf_8 toggling at 20 MHz draws
# 1.5 uA at ff, 85 C, 1.9 V, which the power-down current would carry.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk
