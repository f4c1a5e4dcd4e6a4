# stock OpenROAD flow of plavon_ready, and its gate netlist as SPICE

FLOW_OUT := build/flow
FLOW_RESULTS := $(FLOW_OUT)/results/ihp-sg13g2/plavon_ready/base

.PHONY: flow ready-spice

# ORFS keeps its own dependencies, so a rerun redoes only the steps that changed.
flow:
	flow/run.sh $(FLOW_OUT)

ready-spice: flow
	yosys -q -p 'tcl flow/ready_spice.tcl $(FLOW_RESULTS)/6_final.v spice/plavon_ready.spice'
