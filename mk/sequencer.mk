SEQ_PDK_ROOT  ?= $(or $(PDK_ROOT),/opt/pdk)
SEQ_KIT       := $(SEQ_PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB       := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
SEQ_BUILD     := build/sequencer
SEQ_YOSYS     ?= yosys

SEQ_RTL     := rtl/kumux_sequencer.sv
SEQ_FLOW    := build/flow
SEQ_FINAL   := $(SEQ_FLOW)/orfs/results/sky130hd/kumux_sequencer/base/6_final.v
SEQ_FLOW_IN := flow/config.mk flow/kumux_sequencer.sdc flow/pdn_connect.tcl flow/pre_cts.tcl \
               flow/post_cts.tcl flow/run_flow.py flow/output_timing.tcl

.PHONY: sequencer sequencer-test sequencer-clean

sequencer: $(SEQ_BUILD)/kumux_sequencer.spice

# abc hangs with a long TMPDIR or a dumb terminal, so both are set here
$(SEQ_BUILD)/kumux_sequencer.v: $(SEQ_RTL) scripts/synth_sequencer.tcl mk/sequencer.mk
	@command -v $(SEQ_YOSYS) >/dev/null || { echo "sequencer: $(SEQ_YOSYS) not found on PATH" >&2; exit 1; }
	@test -r $(SEQ_LIB) || { echo "sequencer: kit Liberty not found: $(SEQ_LIB)" >&2; exit 1; }
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(SEQ_PDK_ROOT) OUT_DIR=$(SEQ_BUILD) \
		$(SEQ_YOSYS) -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_sequencer.tcl

# the flow's final netlist, which the benches simulate: the routed block holds cells of the
# flow's own (the gated clock's tree, hold and placement buffers, resized flops) that Yosys's
# netlist lacks. The flow runs once here, ahead of every bench, from Yosys's netlist.
$(SEQ_BUILD)/kumux_sequencer_routed.v: $(SEQ_BUILD)/kumux_sequencer.v $(SEQ_FLOW_IN)
	python3 flow/run_flow.py $(SEQ_FLOW)
	cp $(SEQ_FINAL) $@

# typed as SPICE with the ports in Yosys's order, which the decks' instance lines follow
$(SEQ_BUILD)/kumux_sequencer.spice: $(SEQ_BUILD)/kumux_sequencer_routed.v $(SEQ_BUILD)/kumux_sequencer.v \
		scripts/verilog_to_spice.py $(SEQ_KIT_SPICE)
	python3 scripts/verilog_to_spice.py --kit-spice $(SEQ_KIT_SPICE) \
		--ports-from $(SEQ_BUILD)/kumux_sequencer.v $< $@

$(SEQ_KIT_SPICE):
	@echo "sequencer: kit SPICE library not found: $@" >&2; exit 1

sequencer-test: sequencer
	python3 -m pytest -q tests/test_sequencer.py

sequencer-clean:
	rm -rf $(SEQ_BUILD)
