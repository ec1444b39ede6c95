SEQUENCER_FLOW_RUN := build/flow
SEQUENCER_ROUTED   := $(SEQUENCER_FLOW_RUN)/orfs/results/sky130hd/kumux_sequencer/base/6_final.gds

.PHONY: flow flow-png

# the flow bench by hand, into build/flow
flow: sequencer
	python3 flow/run_flow.py $(SEQUENCER_FLOW_RUN)

# the committed picture of the routed sequencer
flow-png: flow
	$${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module} scripts/layout_png.py \
		--routed $(SEQUENCER_ROUTED) doc/sequencer_routed.png
