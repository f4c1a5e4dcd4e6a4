# enable and start-up runs of the whole circuit
.PHONY: review-enable
review-enable: build venv
	rm -rf build/review/enable
	$(REVIEW_SIM) enable enable_glitch enable_late --corner tt --out build/review/enable/tt || true
	$(REVIEW_SIM) enable_vgload --corner $(REVIEW_CORNERS) --out build/review/enable/vgload || true
	$(PYTHON) -m plavon.review_enable build/review/enable
