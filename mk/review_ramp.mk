# ramp current against VB/R at 0, 27 and 70 C
.PHONY: review-ramp
review-ramp: build venv
	rm -rf build/review/ramp
	$(REVIEW_SIM) ramp_current --corner $(REVIEW_CORNERS) --out build/review/ramp || true
	$(PYTHON) -m plavon.review_ramp build/review/ramp
