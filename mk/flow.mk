SEQUENCER_ROUTED = $(SEQ_FLOW)/orfs/results/sky130hd/kumux_sequencer/base/6_final.gds

.PHONY: flow flow-png

# the build's own flow run, into build/flow, whose final netlist the benches simulate
flow: sequencer

# the committed picture of the routed sequencer
flow-png: flow
	$${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module} scripts/layout_png.py \
		--routed $(SEQUENCER_ROUTED) doc/sequencer_routed.png
