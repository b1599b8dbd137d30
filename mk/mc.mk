# COMPARATOR MISMATCH
# make mc CORNER=ss runs the offset search on 30 fixed seeds at every tap and
# writes build/mc/offsets_CORNER.csv, one ngspice job a core. signoff sim exits 1 whenever the offset
# row is missed at a tap, so its status is not used here; the reader refuses
# every run that failed or printed no figure, and any run that is missing.
MC_SAMPLES ?= 30
MC_TAPS ?= 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
MC_JOBS ?= $(shell nproc)
MC_DIR = build/mc/$(corner)

.PHONY: mc

mc: netlists
	@rm -rf $(MC_DIR) && mkdir -p $(MC_DIR)
	-signoff sim $(CONFIG) offset --corner $(corner) --samples $(MC_SAMPLES) --at tap=$(MC_TAPS) \
	  -j $(MC_JOBS) --out $(MC_DIR)/signoff > $(MC_DIR)/sim.log 2>&1
	$(PYTHON) -m dash_thermo.mc $(MC_DIR)/signoff/spec/offset --corner $(corner) \
	  --taps $(MC_TAPS) --samples $(MC_SAMPLES) --csv build/mc/offsets_$(corner).csv
