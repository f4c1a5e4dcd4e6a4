# enable and start-up runs of the whole circuit
PYTHON ?= python3

.PHONY: review-enable
review-enable: build
	$(PYTHON) -m plavon.review_enable
