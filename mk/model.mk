MODEL_CONFIG ?= signoff/kumux.toml
MODEL_RUNS    := build/model_records
MODEL_COMMIT   = $$(git describe --always --dirty)

.PHONY: model-linearity model-frames

# the model bench fits each corner, and the records run on its fits; output kept in records/, failures too
model-linearity: all deps
	@mkdir -p records
	{ echo "make model-linearity: signoff sim $(MODEL_CONFIG) model at tt, ss_cold and ff_hot, then python3 -m model.records linearity, at commit $(MODEL_COMMIT)"; \
	signoff sim $(MODEL_CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS) \
		--out $(MODEL_RUNS)/linearity && \
	$(PYTHON) -m model.records linearity $(addprefix $(MODEL_RUNS)/linearity/spec/model/,tt ss_cold ff_hot); \
	} 2>&1 | tee records/model_linearity.txt

model-frames: all deps
	@mkdir -p records
	{ echo "make model-frames: signoff sim $(MODEL_CONFIG) model at tt, then python3 -m model.records frames, at commit $(MODEL_COMMIT)"; \
	signoff sim $(MODEL_CONFIG) model --corner tt --out $(MODEL_RUNS)/frames && \
	$(PYTHON) -m model.records frames $(MODEL_RUNS)/frames/spec/model/tt; \
	} 2>&1 | tee records/model_frames.txt
