# period jitter estimate from .noise
.PHONY: review-jitter
review-jitter: build venv
	rm -rf build/review/jitter
	$(REVIEW_SIM) jitter_models jitter_noise jitter_ramp --corner $(REVIEW_CORNERS) --out build/review/jitter || true
	$(PYTHON) -m plavon.review_jitter build/review/jitter
