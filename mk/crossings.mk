# crossings of process, passives, supply and temperature, outside CI
CROSSING_CORNERS := sf_1p2V_27C,fs_1p2V_27C,ss_1p08V_0C_bcs,ff_1p32V_70C_wcs,ff_1p08V_70C,ss_1p08V_70C,tt_rhigh_high,tt_rhigh_low
CROSSING_BENCHES := sheet osc drift supply startup bias
CROSSING_OUT := build/crossings
# runs at a time within each bench
CROSSING_JOBS ?= 3

# A bench that misses a row exits non-zero but still leaves its figures, so every bench runs
# and the gatherer judges them, a missing figure included. The core is simulated extracted.
.PHONY: crossings
crossings: build layout venv
	rm -rf $(CROSSING_OUT)
	mkdir -p $(CROSSING_OUT)
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim $(REVIEW_CONFIG) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
			--out $(CROSSING_OUT)/$$bench > $(CROSSING_OUT)/$$bench.log 2>&1 || true; \
	done
	$(PYTHON) -m plavon.crossings $(CROSSING_OUT)
