# COMPARATOR MISMATCH
# make mc CORNER=ss runs the offset search on MC_SAMPLES fixed seeds at every
# tap, one ngspice job a core, and writes build/mc/offsets_CORNER.csv. signoff
# sim exits 1 whenever the offset row is missed at a tap, so its status is not
# used here. The reader refuses a missing, failed or garbled run, and lists a
# draw that never decides in the table and fails the target.
MC_SAMPLES ?= 30
MC_TAPS ?= 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
MC_JOBS ?= $(shell nproc)
MC_DIR = build/mc/$(corner)

.PHONY: mc

mc: netlists python-deps
	@rm -rf $(MC_DIR) && mkdir -p $(MC_DIR)
	-signoff sim $(CONFIG) offset --corner $(corner) --samples $(MC_SAMPLES) --at tap=$(MC_TAPS) \
	  -j $(MC_JOBS) --out $(MC_DIR)/signoff > $(MC_DIR)/sim.log 2>&1
	$(PYTHON) -m dash_thermo.mc $(MC_DIR)/signoff/spec/offset --corner $(corner) \
	  --taps $(MC_TAPS) --samples $(MC_SAMPLES) --csv build/mc/offsets_$(corner).csv
