# drift with the leakage current scaled by 0.5 and 2
.PHONY: review-leak
review-leak: build venv
	$(PYTHON) -m plavon.review_leak
