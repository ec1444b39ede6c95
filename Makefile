PYTHON ?= python3

# the recorded runs pipe through tee, and a failed run must still fail the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
# at most four simulations at once: a whole-circuit run holds about 2.4 GB, and with eight
# at once on 8 cores the frame and wake runs took about 30 % more CPU time each than with
# five (design notes, CI over its CPU budget with the drawn array)
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FRAME_RUN := build/signoff/kumux.sim.frame/spec/frame/tt

.PHONY: all deps test pytest signoff frame layout-png buffer-dc acquire core-mismatch crossings noise clean

all: sequencer layout

include mk/*.mk

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

pytest: all deps
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the list of what is still open
signoff: all deps
	@status=0; for config in $(CONFIGS); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

frame: all deps
	signoff sim signoff/kumux.toml frame --corner tt
	SIGNOFF_VDD=1.8 SIGNOFF_VDDD=1.8 $(PYTHON) -m measure.show_frame $(FRAME_RUN)/frame.raw build/frame_tt.png

# the committed pictures of the drawn core and channel array
layout-png: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module} scripts/layout_png.py \
		build/layout/kumux_core.gds doc/kumux_core_layout.png
	$${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module} scripts/layout_png.py \
		build/layout/kumux_array.gds doc/kumux_array_layout.png

# review runs kept in records/, failures too
buffer-dc: all
	@mkdir -p records
	{ echo "make buffer-dc, schematic, at commit $$(git rev-parse --short HEAD)"; \
	status=0; for corner in tt ss_cold; do \
		signoff sim signoff/kumux.toml buffer_dc --corner $$corner --schematic || status=1; \
	done; exit $$status; } 2>&1 | tee records/buffer_dc.txt

acquire: all
	@mkdir -p records
	{ echo "make acquire, schematic, at commit $$(git rev-parse --short HEAD)"; \
	status=0; for corner in tt ss_cold; do \
		signoff sim signoff/kumux.toml acquire --corner $$corner || status=1; \
	done; exit $$status; } 2>&1 | tee records/acquire.txt

# output noise estimate for the datasheet
noise: all deps layout
	@mkdir -p records
	{ echo "make noise, extracted core, at commit $$(git rev-parse --short HEAD)"; \
	signoff sim signoff/kumux.toml noise; } 2>&1 | tee records/noise.txt

# 30 mismatch samples of the stability bench at each corner, Iq of both buffers in each, at
# 20 pF and again in the 40 MHz mode at 10 pF
core-mismatch: all deps layout
	@mkdir -p records
	{ echo "make core-mismatch, extracted core, at commit $$(git rev-parse --short HEAD)"; \
	status=0; for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/kumux_core.toml stability --corner $$corner --samples 30 -j $(JOBS) \
			--out build/core_mismatch/$$corner && \
		signoff sim signoff/kumux_core.toml stability --corner $$corner --samples 30 -j $(JOBS) \
			--at fast=1 --at cload=10p --out build/core_mismatch/fast/$$corner && \
		$(PYTHON) -m measure.mismatch_summary build/core_mismatch/$$corner/spec/stability \
			build/core_mismatch/fast/$$corner/spec/stability \
			|| status=1; \
	done; exit $$status; } 2>&1 | tee records/core_mismatch.txt

# each block's shortest bench at the crossings of the ranges
CROSSINGS := fs_cold,sf_cold,ff_low,ff_rc_high,ss_rc_low

crossings: all deps
	@mkdir -p records
	{ echo "make crossings, schematic, at commit $$(git rev-parse --short HEAD)"; \
	signoff sim crossings/kumux_crossings.toml acquire buffer_dc stability overload powerdown \
		--corner $(CROSSINGS) -j $(JOBS); } 2>&1 | tee records/crossings.txt

clean:
	rm -rf build spec
