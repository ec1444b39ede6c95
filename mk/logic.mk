LOGIC_CONFIG ?= signoff/kumux.toml
LOGIC_BUILD  := build/logic

.PHONY: logic logic-reset

# the whole bench through signoff, which gives the model fit its header and netlist
logic: all
	signoff sim $(LOGIC_CONFIG) logic --corner tt --out $(LOGIC_BUILD)/sim

# the reset test alone, on the RTL and on the netlists of make sequencer
logic-reset: build/sequencer/kumux_sequencer.v build/sequencer/kumux_sequencer_routed.v
	python3 -m logic.bench --reset-only --out $(LOGIC_BUILD)/reset --netlist $< \
		--routed build/sequencer/kumux_sequencer_routed.v
