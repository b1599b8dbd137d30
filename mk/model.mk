# BEHAVIOURAL MODEL
# make model CORNER=ss runs the offsets of make mc through the model at that
# corner, after characterising the corner's blocks, and prints DNL, INL and
# SNDR. make sweep runs the long sweeps at every corner and writes
# doc/results/sweep.csv and sweep.rst, failed runs included.
MODEL_DIR = build/model/$(corner)
SWEEP_DIR := build/sweep
SWEEP_CORNERS := tt_1v20_27 ss_1v08_m40 ff_1v32_85
SWEEP_SAMPLES ?= 2
SWEEP_JOBS ?= 2
MODEL_FIGURES := '^(trip_|systematic_|kick_|sampling_|noise_estimate|nominal_|sample[0-9]|samples|dnl_|inl_|sndr_|linearity_|cpu_)'

.PHONY: model sweep

model: netlists layout python-deps
	@if [ ! -f build/mc/offsets_$(corner).csv ]; then \
	  echo "build/mc/offsets_$(corner).csv is missing, so make mc CORNER=$(CORNER) runs first"; \
	  $(MAKE) --no-print-directory mc CORNER=$(CORNER) || exit 1; fi
	@rm -rf $(MODEL_DIR) && mkdir -p $(MODEL_DIR)
	-signoff sim $(CONFIG) model_offsets --corner $(corner) -j 1 --out $(MODEL_DIR)/signoff > $(MODEL_DIR)/sim.log 2>&1
	@log=$$(ls $(MODEL_DIR)/signoff/spec/model_offsets/*/command.log 2>/dev/null | head -1); \
	  if ! grep -q '^linearity_passed = ' "$$log" 2>/dev/null; then \
	    tail -20 $(MODEL_DIR)/sim.log; [ -n "$$log" ] && tail -5 "$$log"; \
	    echo "make model: the model printed no result"; exit 1; fi; \
	  echo "model at $(corner) on the offsets of build/mc/offsets_$(corner).csv (each tap's mean removed)"; \
	  grep -E $(MODEL_FIGURES) "$$log"

# signoff sim exits 1 when a run fails, and the report lists that run, so
# its status is not used here.
sweep: netlists layout python-deps
	rm -rf $(SWEEP_DIR) && mkdir -p $(SWEEP_DIR)
	@start=$$(date +%s); \
	for corner in $(SWEEP_CORNERS); do \
	  echo "sweep at $$corner"; \
	  signoff sim $(CONFIG) model_sweep --corner $$corner --samples $(SWEEP_SAMPLES) -j $(SWEEP_JOBS) \
	    --out $(SWEEP_DIR)/$$corner > $(SWEEP_DIR)/$$corner.log 2>&1 || true; \
	done; \
	mkdir -p doc/results; \
	$(PYTHON) -m dash_thermo.model.report $(SWEEP_DIR) --corners "$(SWEEP_CORNERS)" \
	  --csv doc/results/sweep.csv --text doc/results/sweep.rst \
	  --minutes $$(( ($$(date +%s) - start + 30) / 60 ))
