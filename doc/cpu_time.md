# CPU time of the benches

Every bench of the three signoff configurations is timed in CI, so that the sum of CPU time, which a machine with fewer cores pays in full, is known run by run. Each deck ends with a line `cpu seconds: N` in its run.log, written by benches/cpu_time.sh from the ngspice process's own user and system time, and each command bench (bias, model, logic, flow) prints the same line for itself and every simulator it ran. `make cpu-table RUN_ROOT=DIR` reads these lines from the run folders of a checkout where `make test` ran and writes the table below (python3 -m plavon.cpu_table). A run folder whose log has no such line stops the table. The post scripts, signoff's own extraction and netlisting, and the builds of the fault copies are not counted.

## What was cut

The first whole run summed about 350 CPU-minutes (design review, finding 26), and each cut below keeps every figure that a row needs. The section after the tables holds each row's figure before and after, against a tenth of its margin.

| Cut | Why the figure stays |
|---|---|
| The mismatch row runs the mismatch bench at 0, 27 and 70 C, the temperatures that the specification names for it, instead of the drift bench's four temperatures at 20 samples | the row's own conditions; the drift rows keep 50 C |
| The drift, supply and mismatch records end at 260, 260 and 220 us instead of 320 us | in every drift record of the run before, the periods agree within 0.02 % from the second one on, and a record cut after five periods moved the settled frequency by at most 41 ppm; 260 us holds six periods at the slowest case (ss at 1.08 V), 220 us seven at tt |
| The READY gates leave the model bench's transistor comparison and the core configuration's frequency bench (benches/clock.sp) | the gates only watch CLK, and the osc bench read the same frequency with and without them; the osc bench keeps them for the power row and the startup bench for ready_cycle |
| The 1 ms start-up record ends 200 us after the supply reaches 1.08 V instead of at 1.35 ms | READY rises while the supply ramps, and the first settled edge comes 6 to 25 us after 1.08 V, so five slow periods follow it |
| Trapezoidal integration at the same tolerances (reltol 1e-5, abstol and chgtol 1e-15) | a quarter fewer time points, settled period within 0.01 % of the gear run at the three corners (doc/tolerance_study.rst); looser tolerances stopped on a collapsed time step |
| The C1 fault is planted once, through the model bench at tt, instead of also through the osc bench at three corners | the specification asks for two circuit faults, one moving a figure of the model; the start-up fault runs the short bias bench |
| The two small configurations run on one core each beside the whole circuit's | they hold three short runs each and no longer crowd the cores |

## Before the cuts

<!-- cpu table before: written by python3 -m plavon.cpu_table -->
CPU time of each run, of the CI run of e9c2a93 (the circuit and benches before the cuts, under the lock of before), sampled from /proc every 2 s by the method of plavon/cpu_sample.py (doc/cpu_before_sampled.tsv), with the tolerance study and up to three other runs sharing the machine (load about 18 on 8 cores). Processes that work in the project's root, the flow's OpenROAD and Yosys and the logic bench's Icarus, were not sampled, so the flow line holds only its Python and the logic bench and its fault are missing. The whole .ci/run took 103 minutes. A line sums the runs of one bench at one corner, mismatch
samples included.

| Configuration | Stage | Bench | Corner | Runs | CPU s |
|---|---|---|---|---|---|
| plavon | spec | bias | ff_1p32V_70C | 1 | 105 |
| plavon | spec | bias | ss_1p08V_0C | 1 | 64 |
| plavon | spec | bias | tt | 1 | 75 |
| plavon | spec | drift | ff_1p32V_70C_vdd_1.2 | 1 | 519 |
| plavon | spec | drift | ss_1p08V_0C_vdd_1.2 | 1 | 387 |
| plavon | spec | drift | tt_vdd_1.2 | 21 | 8876 |
| plavon | spec | flow | tt | 1 | 20 |
| plavon | spec | model | ff_1p32V_70C | 1 | 935 |
| plavon | spec | model | ss_1p08V_0C | 1 | 829 |
| plavon | spec | model | tt | 1 | 863 |
| plavon | spec | osc | ff_1p32V_70C | 1 | 516 |
| plavon | spec | osc | ss_1p08V_0C | 1 | 415 |
| plavon | spec | osc | tt | 1 | 484 |
| plavon | spec | startup | ff_1p32V_70C | 1 | 1263 |
| plavon | spec | startup | ss_1p08V_0C | 1 | 841 |
| plavon | spec | startup | tt | 1 | 1076 |
| plavon | spec | supply | ff_1p32V_70C_temp_0 | 1 | 362 |
| plavon | spec | supply | ff_1p32V_70C_temp_27 | 1 | 351 |
| plavon | spec | supply | ff_1p32V_70C_temp_70 | 1 | 332 |
| plavon | spec | supply | ss_1p08V_0C_temp_0 | 1 | 265 |
| plavon | spec | supply | ss_1p08V_0C_temp_27 | 1 | 253 |
| plavon | spec | supply | ss_1p08V_0C_temp_70 | 1 | 235 |
| plavon | spec | supply | tt_temp_0 | 1 | 314 |
| plavon | spec | supply | tt_temp_27 | 1 | 295 |
| plavon | spec | supply | tt_temp_70 | 1 | 281 |
| plavon | faults/c1_half_units | osc | ff_1p32V_70C | 1 | 748 |
| plavon | faults/c1_half_units | osc | ss_1p08V_0C | 1 | 592 |
| plavon | faults/c1_half_units | osc | tt | 1 | 676 |
| plavon | faults/c1_half_units_model | model | tt | 1 | 1296 |
| plavon | faults/startup_drain_sg | bias | ff_1p32V_70C | 1 | 86 |
| plavon | faults/startup_drain_sg | bias | ss_1p08V_0C | 1 | 66 |
| plavon | faults/startup_drain_sg | bias | tt | 1 | 76 |
| plavon_core | spec | osc | ff_1p32V_70C | 1 | 523 |
| plavon_core | spec | osc | ss_1p08V_0C | 1 | 419 |
| plavon_core | spec | osc | tt | 1 | 485 |
| crossing_rows | spec | supply | ss_1p08V_0C_bcs_temp_0 | 1 | 446 |

| Configuration | Specification, CPU min | Faults, CPU min | Wall time of its signoff run, min |
|---|---|---|---|
| plavon | 332.6 | 59.0 | 103.0 |
| plavon_core | 23.8 | 0.0 | 18.0 |
| crossing_rows | 7.4 | 0.0 | 13.8 |

Sum of every run: 422.8 CPU-minutes in 56 runs.
<!-- end of cpu table before -->

## After the cuts

<!-- cpu table after: written by python3 -m plavon.cpu_table -->
<!-- end of cpu table after -->

## Figures before and after

<!-- figure moves: written by python3 -m plavon.figure_moves -->
<!-- end of figure moves -->
