SEQ_PDK_ROOT  ?= $(or $(PDK_ROOT),/opt/pdk)
SEQ_KIT       := $(SEQ_PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB       := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
SEQ_BUILD     := build/sequencer
SEQ_YOSYS     ?= yosys

SEQ_RTL     := rtl/kumux_sequencer.sv

.PHONY: sequencer sequencer-test sequencer-clean

sequencer: $(SEQ_BUILD)/kumux_sequencer.spice

# abc hangs with a long TMPDIR or a dumb terminal, so both are set here
$(SEQ_BUILD)/kumux_sequencer.v: $(SEQ_RTL) scripts/synth_sequencer.tcl mk/sequencer.mk
	@command -v $(SEQ_YOSYS) >/dev/null || { echo "sequencer: $(SEQ_YOSYS) not found on PATH" >&2; exit 1; }
	@test -r $(SEQ_LIB) || { echo "sequencer: kit Liberty not found: $(SEQ_LIB)" >&2; exit 1; }
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(SEQ_PDK_ROOT) OUT_DIR=$(SEQ_BUILD) \
		$(SEQ_YOSYS) -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_sequencer.tcl

$(SEQ_BUILD)/kumux_sequencer.spice: $(SEQ_BUILD)/kumux_sequencer.v scripts/verilog_to_spice.py $(SEQ_KIT_SPICE)
	python3 scripts/verilog_to_spice.py --kit-spice $(SEQ_KIT_SPICE) $< $@

$(SEQ_KIT_SPICE):
	@echo "sequencer: kit SPICE library not found: $@" >&2; exit 1

sequencer-test: sequencer
	python3 -m pytest -q tests/test_sequencer.py

sequencer-clean:
	rm -rf $(SEQ_BUILD)
