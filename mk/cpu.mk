# CPU table of a whole signoff run, from the cpu lines of its run logs
# RUN_ROOT is a checkout where make test has run; CPU_SECTION names the table in doc/cpu_time.md
CPU_SECTION ?= after

.PHONY: cpu-table
cpu-table: venv
	$(PYTHON) -m plavon.cpu_table $(RUN_ROOT) $(CPU_SECTION) $(if $(CPU_LABEL),--label "$(CPU_LABEL)")

# every row figure of two such checkouts against a tenth of its margin, into the same page
.PHONY: figure-moves
figure-moves: venv
	$(PYTHON) -m plavon.figure_moves $(BEFORE_ROOT) $(RUN_ROOT)
