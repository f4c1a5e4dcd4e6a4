# the supply monitor's VOK under mismatch: the bias unit alone at ss with bcs passives, 0 C, 20 samples
.PHONY: review-monitor
review-monitor: build venv
	rm -rf build/review/monitor
	$(SIGNOFF) sim $(REVIEW_CONFIG) monitor_bias --schematic --samples 20 -j 3 --corner ss_1p08V_0C_bcs --at vdd=1.2 --out build/review/monitor || true
	$(PYTHON) -m plavon.review_monitor build/review/monitor
