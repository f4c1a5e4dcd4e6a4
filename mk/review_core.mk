# block review of the comparator, timing core and LCBC

# A bench that fails at one corner still leaves the others, so the writer lists what was not measured.
.PHONY: review-core
review-core: build venv
	rm -rf build/review/core
	$(REVIEW_SIM) core --corner $(REVIEW_CORNERS) --out build/review/core || true
	$(PYTHON) -m plavon.review_core build/review/core
