# CPU time of the benches

Every bench of the three signoff configurations is timed in CI, so that the sum of CPU time, which a machine with fewer cores pays in full, is known run by run. Each deck ends with a line `cpu seconds: N` in its run.log, written by benches/cpu_time.sh from the ngspice process's own user and system time, and each command bench (bias, model, logic, flow) prints the same line for itself and every simulator it ran. `make cpu-table RUN_ROOT=DIR` reads these lines from the run folders of a checkout where `make test` ran and writes the table below (python3 -m plavon.cpu_table). A run folder whose log has no such line stops the table. The post scripts, signoff's own extraction and netlisting, and the builds of the fault copies are not counted.

## What was cut

The first whole run summed about 350 CPU-minutes (design review, finding 26), and each cut below keeps every figure that a row needs. The section after the tables holds each row's figure before and after, against a tenth of its margin (`make figure-moves BEFORE_ROOT=DIR RUN_ROOT=DIR`, python3 -m plavon.figure_moves).

| Cut | Why the figure stays |
|---|---|
| The mismatch row runs the mismatch bench at 0, 27 and 70 C, the temperatures that the specification names for it, instead of the drift bench's four temperatures at 20 samples | the row's own conditions; the drift rows keep 50 C |
| The drift, supply and mismatch records end at 260, 260 and 220 us instead of 320 us | in every drift record of the run before, the periods agree within 0.02 % from the second one on, and a record cut after five periods moved the settled frequency by at most 41 ppm; 260 us holds six periods at the slowest case (ss at 1.08 V), 220 us seven at tt |
| The READY gates leave the model bench's transistor comparison and the core configuration's frequency bench (benches/clock.sp) | the gates only watch CLK, and the osc bench read the same frequency with and without them; the osc bench keeps them for the power row and the startup bench for ready_cycle |
| The 1 ms start-up record ends 200 us after the supply reaches 1.08 V instead of at 1.35 ms | READY rises while the supply ramps, and the first settled edge comes 6 to 25 us after 1.08 V, so five slow periods follow it |
| Trapezoidal integration at the same tolerances (reltol 1e-5, abstol and chgtol 1e-15) | a quarter fewer time points, settled period within 0.01 % of the gear run at the three corners (doc/tolerance_study.rst); looser tolerances stopped on a collapsed time step |
| The C1 fault is planted once, through the model bench at tt, instead of also through the osc bench at three corners | the specification asks for two circuit faults, one moving a figure of the model; the start-up fault runs the short bias bench |
| The two small configurations run on one core each beside the whole circuit's | they hold three short runs each and no longer crowd the cores |

## Where it stands

The CI run after the cuts took 29.4 minutes on 8 cores, inside the 35 minutes aimed at, and its bench runs summed 188.5 CPU-minutes, above the 150 aimed at. A two-core machine would need about 95 minutes for the runs alone, inside CI's 120 minutes but not by much, so bench_cpu_time stays in signoff/pending. The table before the cuts was sampled with the tolerance study and other runs sharing the machine (load about 18 on 8 cores), and a loaded machine reads higher CPU times: the osc bench at tt took 484 s there and 282 s after the cuts with the same READY gates and record, of which about a quarter is the integration method. So the fall from 423 to 188.5 CPU-minutes overstates what the cuts did alone.

What remains is set by four benches. The mismatch row takes 53 CPU-minutes in 60 transients of 220 us, the startup bench 32 in three runs that hold the READY gates, the supply bench 27 in 27 transients and the model bench 25. Every one of their records is now within a period or two of the shortest that its settling test accepts, and the READY gates cost about 2.5 times the oscillator's own devices for each time point.

Three attempts are recorded:

1. The startup and model benches were moved to the head of signoff/plavon.toml (a1f35df), so that their long runs would start first. signoff starts the runs in the order of the locked rows, so nothing changed; the lock now holds the rows in that order.
2. Looser simulator tolerances (doc/tolerance_study.rst). chgtol and abstol of 1e-14 and reltol of 1e-4 stopped most osc runs on a collapsed time step, reltol 3e-5 moved the settled period at ff by 121 ppm, and reltol 2e-5 with trapezoidal integration stopped at ff. Of the sets tried, reltol 2e-5 with gear and reltol 1e-5 with trapezoidal integration passed, and the second is in use.
3. The cuts listed above, in the CI run of acf98d4, which gave the table after the cuts with no row figure moving by more than a tenth of its margin.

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
CPU time of each run, of the CI run of acf98d4 (the cuts of this page, trapezoidal integration), from the cpu lines of the run logs, with nothing else running on the 8 cores. The whole .ci/run took 29.4 minutes. A line sums the runs of one bench at one corner, mismatch
samples included.

| Configuration | Stage | Bench | Corner | Runs | CPU s |
|---|---|---|---|---|---|
| plavon | spec | bias | ff_1p32V_70C | 1 | 74 |
| plavon | spec | bias | ss_1p08V_0C | 1 | 72 |
| plavon | spec | bias | tt | 1 | 74 |
| plavon | spec | drift | ff_1p32V_70C_vdd_1.2 | 1 | 265 |
| plavon | spec | drift | ss_1p08V_0C_vdd_1.2 | 1 | 200 |
| plavon | spec | drift | tt_vdd_1.2 | 1 | 234 |
| plavon | spec | flow | tt | 1 | 64 |
| plavon | spec | logic | tt | 1 | 0 |
| plavon | spec | mismatch | tt_vdd_1.2 | 20 | 3192 |
| plavon | spec | model | ff_1p32V_70C | 1 | 459 |
| plavon | spec | model | ss_1p08V_0C | 1 | 630 |
| plavon | spec | model | tt | 1 | 412 |
| plavon | spec | osc | ff_1p32V_70C | 1 | 305 |
| plavon | spec | osc | ss_1p08V_0C | 1 | 263 |
| plavon | spec | osc | tt | 1 | 282 |
| plavon | spec | startup | ff_1p32V_70C | 1 | 739 |
| plavon | spec | startup | ss_1p08V_0C | 1 | 535 |
| plavon | spec | startup | tt | 1 | 635 |
| plavon | spec | supply | ff_1p32V_70C_temp_0 | 1 | 228 |
| plavon | spec | supply | ff_1p32V_70C_temp_27 | 1 | 221 |
| plavon | spec | supply | ff_1p32V_70C_temp_70 | 1 | 203 |
| plavon | spec | supply | ss_1p08V_0C_temp_0 | 1 | 162 |
| plavon | spec | supply | ss_1p08V_0C_temp_27 | 1 | 137 |
| plavon | spec | supply | ss_1p08V_0C_temp_70 | 1 | 152 |
| plavon | spec | supply | tt_temp_0 | 1 | 181 |
| plavon | spec | supply | tt_temp_27 | 1 | 172 |
| plavon | spec | supply | tt_temp_70 | 1 | 177 |
| plavon | faults/c1_half_units_model | model | tt | 1 | 595 |
| plavon | faults/ready_seventh_cycle | logic | tt | 1 | 0 |
| plavon | faults/startup_drain_sg | bias | ff_1p32V_70C | 1 | 67 |
| plavon | faults/startup_drain_sg | bias | ss_1p08V_0C | 1 | 77 |
| plavon | faults/startup_drain_sg | bias | tt | 1 | 65 |
| plavon_core | spec | osc | ff_1p32V_70C | 1 | 75 |
| plavon_core | spec | osc | ss_1p08V_0C | 1 | 52 |
| plavon_core | spec | osc | tt | 1 | 66 |
| crossing_rows | spec | supply | ss_1p08V_0C_bcs_temp_0 | 1 | 246 |

| Configuration | Specification, CPU min | Faults, CPU min | Wall time of its signoff run, min |
|---|---|---|---|
| plavon | 167.8 | 13.4 | 28.8 |
| plavon_core | 3.2 | 0.0 | 7.5 |
| crossing_rows | 4.1 | 0.0 | 6.1 |

Sum of every run: 188.5 CPU-minutes in 55 runs.
<!-- end of cpu table after -->

## With the supply monitor

The supply monitor adds the monitor bench: three runs in signoff/plavon.toml and one in signoff/crossing_rows.toml, plus the planted monitor fault, which runs the clean and the faulted bench there once each. The monitor's own devices sit in every circuit and add about 4 % to each time point (osc bench at tt, 307 s with the monitor against 296 s without, both runs sharing the machine). The startup bench's 1 ms record grew, since READY now rises only after the supply has passed the monitor's rising VOK; it now ends 400 us after the supply reaches 1.06 V, the highest rising VOK allowed, which holds READY's eight periods and three more at ss. The monitor bench turns its falling sweep at 0.66 V, so that its last whole period is read at about 0.7 V, below the lowest falling VOK.

The table below is the CI run of 55dc4a2, from which the README's figures come. The whole .ci/run took 26.1 minutes on 8 cores, inside the 35 aimed at, and its bench runs summed 172.8 CPU-minutes, still above the 150 aimed at, so bench_cpu_time stays in signoff/pending. The CPU time of one deck is not steady from one session on this machine to the next: the mismatch bench, whose deck changed only by the monitor's devices, read 3192 s in the run of acf98d4, 3983 s in the run of 163c267 and 2586 s here, each with nothing else running. The sums of different sessions therefore compare only roughly; scaled by the mismatch bench, this run would read about 213 CPU-minutes on the machine of the acf98d4 run, against its 188.5.

<!-- cpu table monitor: written by python3 -m plavon.cpu_table -->
CPU time of each run, CI run of 55dc4a2. A line sums the runs of one bench at one corner, mismatch
samples included.

| Configuration | Stage | Bench | Corner | Runs | CPU s |
|---|---|---|---|---|---|
| plavon | spec | bias | ff_1p32V_70C | 1 | 65 |
| plavon | spec | bias | ss_1p08V_0C | 1 | 51 |
| plavon | spec | bias | tt | 1 | 54 |
| plavon | spec | drift | ff_1p32V_70C_vdd_1.2 | 1 | 212 |
| plavon | spec | drift | ss_1p08V_0C_vdd_1.2 | 1 | 155 |
| plavon | spec | drift | tt_vdd_1.2 | 1 | 181 |
| plavon | spec | flow | tt | 1 | 53 |
| plavon | spec | logic | tt | 1 | 0 |
| plavon | spec | mismatch | tt_vdd_1.2 | 20 | 2586 |
| plavon | spec | model | ff_1p32V_70C | 1 | 424 |
| plavon | spec | model | ss_1p08V_0C | 1 | 393 |
| plavon | spec | model | tt | 1 | 391 |
| plavon | spec | monitor | ff_1p32V_70C_vdd_1.2 | 1 | 166 |
| plavon | spec | monitor | ss_1p08V_0C_vdd_1.2 | 1 | 138 |
| plavon | spec | monitor | tt_vdd_1.2 | 1 | 153 |
| plavon | spec | osc | ff_1p32V_70C | 1 | 272 |
| plavon | spec | osc | ss_1p08V_0C | 1 | 226 |
| plavon | spec | osc | tt | 1 | 266 |
| plavon | spec | startup | ff_1p32V_70C | 1 | 743 |
| plavon | spec | startup | ss_1p08V_0C | 1 | 581 |
| plavon | spec | startup | tt | 1 | 656 |
| plavon | spec | supply | ff_1p32V_70C_temp_0 | 1 | 177 |
| plavon | spec | supply | ff_1p32V_70C_temp_27 | 1 | 168 |
| plavon | spec | supply | ff_1p32V_70C_temp_70 | 1 | 175 |
| plavon | spec | supply | ss_1p08V_0C_temp_0 | 1 | 126 |
| plavon | spec | supply | ss_1p08V_0C_temp_27 | 1 | 126 |
| plavon | spec | supply | ss_1p08V_0C_temp_70 | 1 | 115 |
| plavon | spec | supply | tt_temp_0 | 1 | 144 |
| plavon | spec | supply | tt_temp_27 | 1 | 136 |
| plavon | spec | supply | tt_temp_70 | 1 | 127 |
| plavon | faults/c1_half_units_model | model | tt | 1 | 423 |
| plavon | faults/ready_seventh_cycle | logic | tt | 1 | 0 |
| plavon | faults/startup_drain_sg | bias | ff_1p32V_70C | 1 | 47 |
| plavon | faults/startup_drain_sg | bias | ss_1p08V_0C | 1 | 31 |
| plavon | faults/startup_drain_sg | bias | tt | 1 | 39 |
| plavon_core | spec | osc | ff_1p32V_70C | 1 | 55 |
| plavon_core | spec | osc | ss_1p08V_0C | 1 | 49 |
| plavon_core | spec | osc | tt | 1 | 66 |
| crossing_rows | spec | monitor | ss_1p08V_0C_bcs_vdd_1.2 | 1 | 220 |
| crossing_rows | spec | supply | ss_1p08V_0C_bcs_temp_0 | 1 | 196 |
| crossing_rows | faults/monitor_output_enable | monitor | ss_1p08V_0C_bcs_vdd_1.2 | 1 | 182 |

| Configuration | Specification, CPU min | Faults, CPU min | Wall time of its signoff run, min |
|---|---|---|---|
| plavon | 151.0 | 9.0 | 25.8 |
| plavon_core | 2.8 | 0.0 | 7.9 |
| crossing_rows | 6.9 | 3.0 | 13.6 |

Sum of every run: 172.8 CPU-minutes in 60 runs.
<!-- end of cpu table monitor -->

## With the composite resistor

The composite resistor and the smaller leakage device changed no bench, but three benches grew: the osc record runs 480 us instead of 440 us (about 9 % more for the osc bench), the monitor bench integrates with gear (about 12 % more), and the model bench's share runs start from a supply ramp. The CI run of a6e4360 took 29.7 minutes on 8 cores, inside the 35 aimed at, and its bench runs summed 195.4 CPU-minutes against 172.8 in the run of 55dc4a2 and the 150 aimed at, so bench_cpu_time stays in signoff/pending.

<!-- cpu table composite: written by python3 -m plavon.cpu_table -->
CPU time of each run, CI run of a6e4360. A line sums the runs of one bench at one corner, mismatch
samples included.

| Configuration | Stage | Bench | Corner | Runs | CPU s |
|---|---|---|---|---|---|
| plavon | spec | bias | ff_1p32V_70C | 1 | 56 |
| plavon | spec | bias | ss_1p08V_0C | 1 | 44 |
| plavon | spec | bias | tt | 1 | 52 |
| plavon | spec | drift | ff_1p32V_70C_vdd_1.2 | 1 | 195 |
| plavon | spec | drift | ss_1p08V_0C_vdd_1.2 | 1 | 147 |
| plavon | spec | drift | tt_vdd_1.2 | 1 | 173 |
| plavon | spec | flow | tt | 1 | 43 |
| plavon | spec | logic | tt | 1 | 0 |
| plavon | spec | mismatch | tt_vdd_1.2 | 20 | 3059 |
| plavon | spec | model | ff_1p32V_70C | 1 | 530 |
| plavon | spec | model | ss_1p08V_0C | 1 | 540 |
| plavon | spec | model | tt | 1 | 462 |
| plavon | spec | monitor | ff_1p32V_70C_vdd_1.2 | 1 | 222 |
| plavon | spec | monitor | ss_1p08V_0C_vdd_1.2 | 1 | 161 |
| plavon | spec | monitor | tt_vdd_1.2 | 1 | 186 |
| plavon | spec | osc | ff_1p32V_70C | 1 | 242 |
| plavon | spec | osc | ss_1p08V_0C | 1 | 185 |
| plavon | spec | osc | tt | 1 | 208 |
| plavon | spec | startup | ff_1p32V_70C | 1 | 885 |
| plavon | spec | startup | ss_1p08V_0C | 1 | 716 |
| plavon | spec | startup | tt | 1 | 799 |
| plavon | spec | supply | ff_1p32V_70C_temp_0 | 1 | 158 |
| plavon | spec | supply | ff_1p32V_70C_temp_27 | 1 | 150 |
| plavon | spec | supply | ff_1p32V_70C_temp_70 | 1 | 145 |
| plavon | spec | supply | ss_1p08V_0C_temp_0 | 1 | 114 |
| plavon | spec | supply | ss_1p08V_0C_temp_27 | 1 | 115 |
| plavon | spec | supply | ss_1p08V_0C_temp_70 | 1 | 104 |
| plavon | spec | supply | tt_temp_0 | 1 | 136 |
| plavon | spec | supply | tt_temp_27 | 1 | 134 |
| plavon | spec | supply | tt_temp_70 | 1 | 123 |
| plavon | faults/c1_half_units_model | model | tt | 1 | 445 |
| plavon | faults/ready_seventh_cycle | logic | tt | 1 | 0 |
| plavon | faults/startup_drain_sg | bias | ff_1p32V_70C | 1 | 49 |
| plavon | faults/startup_drain_sg | bias | ss_1p08V_0C | 1 | 39 |
| plavon | faults/startup_drain_sg | bias | tt | 1 | 48 |
| plavon_core | spec | osc | ff_1p32V_70C | 1 | 81 |
| plavon_core | spec | osc | ss_1p08V_0C | 1 | 65 |
| plavon_core | spec | osc | tt | 1 | 72 |
| crossing_rows | spec | monitor | ss_1p08V_0C_bcs_vdd_1.2 | 1 | 335 |
| crossing_rows | spec | supply | ss_1p08V_0C_bcs_temp_0 | 1 | 272 |
| crossing_rows | faults/monitor_output_enable | monitor | ss_1p08V_0C_bcs_vdd_1.2 | 1 | 234 |

| Configuration | Specification, CPU min | Faults, CPU min | Wall time of its signoff run, min |
|---|---|---|---|
| plavon | 168.1 | 9.7 | 29.4 |
| plavon_core | 3.6 | 0.0 | 11.2 |
| crossing_rows | 10.1 | 3.9 | 18.4 |

Sum of every run: 195.4 CPU-minutes in 60 runs.
<!-- end of cpu table composite -->

## Figures before and after

<!-- figure moves: written by python3 -m plavon.figure_moves -->
Each row figure of the CI run of e9c2a93 (before) against the CI run of acf98d4 (after). A figure may move by a
tenth of its distance from its nearest limit before the cuts.

| Configuration | Row | Where | Before | After | Move | Allowed | Within |
|---|---|---|---|---|---|---|---|
| plavon | bias_loop_gain | ff_1p32V_70C | 0.460061 | 0.460061 | 0 | 0.034 | yes |
| plavon | bias_loop_gain | ss_1p08V_0C | 0.436598 | 0.436598 | 0 | 0.0363 | yes |
| plavon | bias_loop_gain | tt | 0.444694 | 0.444694 | 0 | 0.0355 | yes |
| plavon | bias_startup | ff_1p32V_70C | 18.537 | 18.5342 | 0.0028 | 48.1 | yes |
| plavon | bias_startup | ss_1p08V_0C | 21.0021 | 21.0447 | 0.0426 | 47.9 | yes |
| plavon | bias_startup | tt | 16.1048 | 16.111 | 0.0062 | 48.4 | yes |
| plavon | drift | ff_1p32V_70C vdd=1.2 | 0.96339 | 0.962557 | 0.000833 | 0.104 | yes |
| plavon | drift | ss_1p08V_0C vdd=1.2 | 1.41201 | 1.41719 | 0.00518 | 0.0588 | yes |
| plavon | drift | tt vdd=1.2 | 0.875404 | 0.877182 | 0.00178 | 0.112 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 1 | 0.70685 | 0.70927 | 0.00242 | 0.179 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 10 | 0.983443 | 0.985791 | 0.00235 | 0.152 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 11 | 0.862255 | 0.863753 | 0.0015 | 0.164 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 12 | 0.931421 | 0.934432 | 0.00301 | 0.157 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 13 | 0.911639 | 0.913542 | 0.0019 | 0.159 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 14 | 0.921143 | 0.923311 | 0.00217 | 0.158 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 15 | 0.833107 | 0.835344 | 0.00224 | 0.167 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 16 | 0.604253 | 0.605599 | 0.00135 | 0.19 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 17 | 0.83808 | 0.840027 | 0.00195 | 0.166 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 18 | 0.976387 | 0.978462 | 0.00208 | 0.152 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 19 | 0.484501 | 0.486068 | 0.00157 | 0.202 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 2 | 1.01128 | 1.0132 | 0.00192 | 0.149 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 20 | 0.840188 | 0.842607 | 0.00242 | 0.166 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 3 | 0.864055 | 0.865384 | 0.00133 | 0.164 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 4 | 0.972894 | 0.974238 | 0.00134 | 0.153 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 5 | 1.09434 | 1.09633 | 0.00198 | 0.141 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 6 | 0.656573 | 0.65865 | 0.00208 | 0.184 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 7 | 0.910262 | 0.913067 | 0.0028 | 0.159 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 8 | 0.846162 | 0.849678 | 0.00352 | 0.165 | yes |
| plavon | drift_mismatch | tt vdd=1.2 sample 9 | 0.876937 | 0.877936 | 0.000999 | 0.162 | yes |
| plavon | drift_typ_stretch | tt vdd=1.2 | 0.875404 | 0.877182 | 0.00178 | 0.0375 | yes |
| plavon | flow_slack_fast | tt | 0.1833 | 0.1833 | 0 | 0.0183 | yes |
| plavon | flow_slack_slow | tt | 0.4392 | 0.4392 | 0 | 0.0439 | yes |
| plavon | flow_violations | tt | 0 | 0 | 0 | 0 | yes |
| plavon | frequency | ff_1p32V_70C | 39.6457 | 39.6443 | 0.00133 | 0.459 | yes |
| plavon | frequency | ss_1p08V_0C | 27.3353 | 27.3355 | 0.000122 | 0.604 | yes |
| plavon | frequency | tt | 32.6271 | 32.6259 | 0.00124 | 1.13 | yes |
| plavon | function | ff_1p32V_70C | 15 | 15 | 0 | 0.7 | yes |
| plavon | function | ss_1p08V_0C | 10 | 10 | 0 | 0.2 | yes |
| plavon | function | tt | 12 | 12 | 0 | 0.4 | yes |
| plavon | function_typ | tt | 12 | 12 | 0 | 0.4 | yes |
| plavon | logic_failures | tt | 0 | 0 | 0 | 0 | yes |
| plavon | logic_unknown_outputs | tt | 0 | 0 | 0 | 0 | yes |
| plavon | model_frequency | tt | 32.6397 | 32.6387 | 0.001 | 1.13 | yes |
| plavon | model_period | ff_1p32V_70C | 0.123208 | 0.124568 | 0.00136 | 0.188 | yes |
| plavon | model_period | ss_1p08V_0C | 0.0284675 | 0.0257456 | 0.00272 | 0.197 | yes |
| plavon | model_period | tt | 0.038461 | 0.0395147 | 0.00105 | 0.196 | yes |
| plavon | power | tt | 142.688 | 142.706 | 0.0174 | 10.7 | yes |
| plavon | ready_cycle | ff_1p32V_70C | 8 | 8 | 0 | 0 | yes |
| plavon | ready_cycle | ss_1p08V_0C | 8 | 8 | 0 | 0 | yes |
| plavon | ready_cycle | tt | 8 | 8 | 0 | 0 | yes |
| plavon | startup | ff_1p32V_70C | 5.84882 | 5.85333 | 0.0045 | 99.4 | yes |
| plavon | startup | ss_1p08V_0C | 14.9779 | 14.9739 | 0.00407 | 98.5 | yes |
| plavon | startup | tt | 24.8078 | 24.8857 | 0.0779 | 97.5 | yes |
| plavon | supply | ff_1p32V_70C temp=0 | 0.575992 | 0.581549 | 0.00556 | 0.142 | yes |
| plavon | supply | ff_1p32V_70C temp=27 | 0.509752 | 0.512059 | 0.00231 | 0.149 | yes |
| plavon | supply | ff_1p32V_70C temp=70 | 0.432131 | 0.439317 | 0.00719 | 0.157 | yes |
| plavon | supply | ss_1p08V_0C temp=0 | 0.853807 | 0.859065 | 0.00526 | 0.115 | yes |
| plavon | supply | ss_1p08V_0C temp=27 | 0.614687 | 0.613665 | 0.00102 | 0.139 | yes |
| plavon | supply | ss_1p08V_0C temp=70 | 0.269925 | 0.274877 | 0.00495 | 0.173 | yes |
| plavon | supply | tt temp=0 | 0.413012 | 0.415586 | 0.00257 | 0.159 | yes |
| plavon | supply | tt temp=27 | 0.254192 | 0.257972 | 0.00378 | 0.175 | yes |
| plavon | supply | tt temp=70 | 0.200609 | 0.206115 | 0.00551 | 0.18 | yes |
| plavon | supply_typ_stretch | tt temp=27 | 0.254192 | 0.257972 | 0.00378 | 0.0246 | yes |
| plavon_core | frequency | ff_1p32V_70C | 39.6457 | 39.6447 | 0.000954 | 0.459 | yes |
| plavon_core | frequency | ss_1p08V_0C | 27.3353 | 27.3365 | 0.00111 | 0.604 | yes |
| plavon_core | frequency | tt | 32.6271 | 32.6258 | 0.00136 | 1.13 | yes |
| crossing_rows | supply_ss_bcs | ss_1p08V_0C_bcs temp=0 | 1.00403 | 1.00801 | 0.00398 | 0.0996 | yes |

0 of 67 figures moved by more than that.
<!-- end of figure moves -->
