# MIM overlap: one capacitor unit extracted alone, then the clock on the extracted core with and without
# the unit's own plate-to-plate capacitance

# A failed run leaves no record, and the writer then names what is missing.
.PHONY: review-mim
review-mim: build layout venv
	rm -rf build/review/mim
	$(PYTHON) -m plavon.review_mim unit build/review/mim/unit
	$(SIGNOFF) sim $(REVIEW_CONFIG) mim --corner tt --samples 0 --out build/review/mim/osc || true
	$(PYTHON) -m plavon.review_mim build/review/mim/osc
