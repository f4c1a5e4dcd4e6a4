# drift with the leakage path held off
.PHONY: review-leakoff
review-leakoff: build
	$(PYTHON) -m plavon.review_leakoff
