# supply dips and ramps with EN tied high, at the slow and fast corners
RESTART_BENCHES := restart_ramp_10us restart_ramp_1ms restart_dip_0p5V restart_dip_0p3V

.PHONY: review-restart
review-restart: build venv
	rm -rf build/review/restart
	$(REVIEW_SIM) $(RESTART_BENCHES) --corner ss_1p08V_0C,ff_1p32V_70C --out build/review/restart || true
	$(PYTHON) -m plavon.review_restart build/review/restart
