# real-number model: its parameter files, its sweeps and the datasheet curves
MODEL_CORNERS := tt ss_1p08V_0C ff_1p32V_70C
MODEL_RUN := build/signoff/plavon.sim.model/spec/model
# a checkout where make test has run, for the transistor points and the results tables of the
# datasheet and the README, which both come from doc/results.csv
RUN_ROOT ?= .

.PHONY: model-params sweeps datasheet

# the model bench writes each corner's parameters into its run folder
model-params: build layout venv
	for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/plavon.toml model --corner $$corner --samples 0 || exit 1; \
		cp $(MODEL_RUN)/$$corner/plavon_$$corner.params model/ || exit 1; \
	done

sweeps: build venv
	$(PYTHON) -m plavon.sweeps

datasheet: sweeps
	$(PYTHON) -m plavon.datasheet $(RUN_ROOT)
