# CPU time of the benches

Every bench of the three signoff configurations is timed in CI, so that the sum of CPU time, which a machine with fewer cores pays in full, is known run by run. Each deck ends with a line `cpu seconds: N` in its run.log, written by benches/cpu_time.sh from the ngspice process's own user and system time, and each command bench (bias, model, logic, flow) prints the same line for itself and every simulator it ran. `make cpu-table RUN_ROOT=DIR` reads these lines from the run folders of a checkout where `make test` ran and writes the table below (python3 -m plavon.cpu_table). A run folder whose log has no such line stops the table. The post scripts, signoff's own extraction and netlisting, and the builds of the fault copies are not counted.

## Before the cuts

<!-- cpu table before: written by python3 -m plavon.cpu_table -->
<!-- end of cpu table before -->

## After the cuts

<!-- cpu table after: written by python3 -m plavon.cpu_table -->
<!-- end of cpu table after -->

## Figures before and after

<!-- figure moves: written by python3 -m plavon.figure_moves -->
<!-- end of figure moves -->
