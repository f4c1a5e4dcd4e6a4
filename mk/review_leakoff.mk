# drift with the leakage path held off
.PHONY: review-leakoff
review-leakoff: build venv
	rm -rf build/review/leakoff
	$(REVIEW_SIM) leakoff --corner $(LCBC_CORNERS),tt_rhigh_high,tt_rhigh_low --at vdd=1.2 --out build/review/leakoff || true
	$(PYTHON) -m plavon.review_leakoff build/review/leakoff
