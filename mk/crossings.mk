# CORNER CROSSINGS
# Every run writes its own folder under build/crossings/, so that two runs can
# go at once. The folder is emptied first, so each call runs everything again.
CROSSINGS_CONFIG := signoff/crossings.toml
CROSSING_CORNERS := ss_1v08_m40 ff_1v08_85 ss_1v08_m40_bcs ff_1v32_85_wcs
CROSSING_BENCHES := clock_edges encoder decision adc_ramp
CROSSING_JOBS ?= $(shell nproc)

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner)/done))

.PHONY: crossings

crossings: netlists layout
	rm -rf build/crossings
	$(MAKE) -j $(CROSSING_JOBS) $(CROSSING_RUNS)
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  grep -h "^$$bench " build/crossings/$$bench.$$corner/sim.log; \
	done; done

build/crossings/decision.%/done: CROSSING_AT := --at tap=1,15

build/crossings/%/done:
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
	  $(CROSSING_AT) -j 1 --out $(@D)/signoff > $(@D)/sim.log 2>&1 || { tail -20 $(@D)/sim.log; exit 1; }
	@touch $@
