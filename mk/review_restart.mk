# supply dips and ramps with EN tied high
.PHONY: review-restart
review-restart: build venv
	$(PYTHON) -m plavon.review_restart
