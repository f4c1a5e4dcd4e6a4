Flow stops under make -j
========================

The flow bench passed when signoff was run from a shell, but in CI, where `make test` starts the three signoff runs with make -j3 --output-sync=target, the stock flow stopped at once with "No rule to make target .../2_1_floorplan.sdc". The calling make passes its flags and its job server to every make below it through MAKEFLAGS, and the flow's own Makefile then leaves some of its rules undefined. `make -j3 --output-sync=target flow` in a clean environment showed the same stop, and `make flow` without the flags did not.

flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow's make, which takes its parallelism from NUM_CORES. `make -j3 --output-sync=target flow` then completed.
