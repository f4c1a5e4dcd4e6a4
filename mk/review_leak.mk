# drift with the leakage current scaled by 0.5 and 2, beside the unscaled circuit
.PHONY: review-leak
review-leak: build venv
	rm -rf build/review/leak
	$(REVIEW_SIM) leak_scale --corner $(LCBC_CORNERS) --out build/review/leak/scale || true
	$(REVIEW_SIM) leak --corner $(LCBC_CORNERS) --at leak_scale=0.5,1,2 --at vdd=1.2 \
		--out build/review/leak/drift || true
	$(PYTHON) -m plavon.review_leak build/review/leak
