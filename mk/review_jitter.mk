# period jitter estimate from .noise
.PHONY: review-jitter
review-jitter: build venv
	$(PYTHON) -m plavon.review_jitter
