# block review of the comparator, timing core and LCBC
PYTHON ?= python3

.PHONY: review-core
review-core: build
	$(PYTHON) -m plavon.review_core
