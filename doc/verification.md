# Plavon verification

Plavon is judged by `signoff`, the project's sign-off, on three configurations that `make test` runs side by side after pytest. Every transistor run simulates plavon_core as Magic extracted it from its layout, and plavon_bias, plavon_ctrl and, where a row needs them, the READY gates from their netlists with the estimated wire loads between the units. The osc bench keeps the gates for the power row and the startup bench for ready_cycle, and the other benches simulate plavon_osc, the oscillator without them. Only a last line of SIGNOFF PASS is signed off.

## Configurations

| Configuration | What it judges |
|---|---|
| signoff/plavon.toml | Every row of the specification at the three locked corners, the project's rows (ready_cycle, ready_period, the supply monitor's vok_margin, vok_hysteresis, vok_delay and monitor_current, model_frequency, the READY testbench and the flow), mismatch at tt, and three planted faults (the start-up switch's drain, C1 with half its units seen through the model, READY on the seventh cycle) |
| signoff/plavon_core.toml | The drawn core against the kit's DRC and LVS, the frequency row on the oscillator without the READY gates (benches/clock.sp), and one planted layout fault |
| signoff/crossing_rows.toml | Rows at ss transistors with bcs passives, 0 C: the supply sensitivity, which failed there on the first circuit, and the supply monitor's rising VOK (vok_rise) and margin (vok_margin_bcs), which are hardest there; and the planted monitor fault (its output gate ignores the comparator, so BIASOK is IBOK) |

signoff's table labels each row of signoff/plavon.toml "met on the schematic", and its notes name the units that have no extracted layout. The netlists in its run folders hold plavon_core as Magic extracted it. signoff/pending lists what is still open outside signoff's checks (review cases of the design review, the missed stretch drift and the CI time), and `make test` prints it after the three verdicts.

## The signoff run of a6e4360

The present figures of the README and the datasheet come from one CI run of `.ci/run` on a clean clone of a6e4360, with an empty HOME, which took 29.7 minutes on 8 cores. All three configurations ended SIGNOFF PASS. The runs of 6d14aee, 9517ab0 and 6726e32 before it failed on the planted monitor fault and on the model bench (design failure notes "Planted monitor fault lost in a collapsed time step", "Model bench share run without an operating point" and "Model bench trip sweep through a singular matrix"); their circuits are the same as a6e4360's.

With the composite resistor the drift row reads 0.40, 0.27 and 0.19 % at ss, tt and ff, against 1.42, 0.88 and 0.97 % in the run of 55dc4a2, and the mismatch row's worst sample reads 0.72 % at tt. The two stretch rows read 0.27 % drift at tt (met, at most 0.5 %) and 0.21 %/V at tt, 27 C (met, at most 0.5 %/V). At tt the bias unit with the supply monitor draws 64.2 nA, the core 17.9 nA and the control with the READY gates 40.5 nA (osc bench, same run).

The three planted faults of signoff/plavon.toml were caught:

- C1 tiled with half its units, patched into the schematic and the layout, fails the model's own frequency row at tt through the model bench, whose fitted C1 and ramp halve with it. Up to e9c2a93 the same patch was also planted through the frequency row at all three corners, which it failed as well.
- plavon_bias with its start-up switch MSW drained into the sense node instead of the injectors fails the bias_startup row, because at ss, 1.08 V, 0 C the reference does not start.
- READY on the seventh cycle fails the READY testbench.

signoff/plavon_core.toml reads the same frequencies as signoff/plavon.toml on the oscillator without the READY gates and catches the layout fault that leaves out C2's top-plate vias. signoff/crossing_rows.toml reads 1.04 %/V against at most 2 %/V, where the first circuit read 2.36 %/V, a rising VOK of 0.999 V against at most 1.06 V and a margin of 79 mV. Its planted monitor fault, whose output gate ignores the comparator, was caught: BIASOK never fell on the slow sweep down to 0.66 V, and vok_margin_bcs read -199 mV against at least 20 mV.

## Review runs

The review runs of the design review are not part of CI. They are benches of signoff/review.toml, run by `signoff sim` on the schematics (the crossings on the extracted core), and each target turns its figures into a record in doc/review/. `make review` runs every target and names the ones that failed, and the design review (doc/design_review.rst) has the summary.

| Target | What it runs |
|---|---|
| `make review-core` | the core's own figures: ramp slope, TCMP, VRES, trip point and LCBC share |
| `make review-ramp` | the ramp current into C1 against VB/R at 0, 27 and 70 C |
| `make review-mim` | one MIM unit extracted alone, and the clock at tt with and without its plate-to-plate capacitance |
| `make review-enable` | EN falling in each CLK phase and rising again, and VG loaded with 1 pF |
| `make review-leakoff` | the drift with the leakage path held off |
| `make review-leak` | the drift with the leakage device's current scaled by 0.5 and 2 |
| `make review-restart` | supply dips and ramps with EN tied high |
| `make review-monitor` | the supply monitor's VOK over 20 mismatch samples at ss with bcs passives, 0 C, on the bias unit alone |
| `make review-jitter` | the period jitter estimated from .noise |
| `make crossings` | the osc, drift, supply, startup and bias benches at the eight crossings, which are corners of signoff/review.toml, core extracted |

Their results (review-core, review-enable, review-restart, review-monitor and review-jitter were last run before the composite resistor, and doc/review/rerun.rst compares each with its record from before the move to signoff/review.toml):

- `make crossings` runs the eight crossings (sf and fs at 1.2 V, 27 C; ss at 1.08 V, 0 C with bcs passives; ff at 1.32 V, 70 C with wcs passives; ff at 1.08 V, 70 C; ss at 1.08 V, 70 C; and tt with rhigh's sheet resistance 27 % above and below its typical ratio to rppd's) and writes doc/review/crossings.rst. Every row is met. The worst drift is 0.92 % at ss with bcs passives, and the two ratio crossings read 0.04 and 0.61 %. The worst supply sensitivity is 1.036 %/V at ss with bcs passives, 0 C, and every record holds 10 to 17 settled cycles. The sheet bench reads rhigh's strip 26.7 % above and 27.1 % below its typical ratio to rppd's strip at the two ratio crossings, so the parameter reached the devices.
- `make review-ramp` holds VC1 at mid-ramp and reads the currents into C1 against VB/R (schematic). Their ratio moves by -0.02, 0.00 and +0.04 % from 0 to 70 C at tt, ss and ff. On 1298ebe, with the thin-oxide PB enable switch, it fell 1.88 % at ff.
- `make review-mim` extracts one MIM unit alone and runs the osc bench at tt on the extracted core with and without the units' own plate-to-plate capacitance. A unit gets 0.73 fF beside its 167 fF device, the real fringe at its edge, and without it the clock at tt would run at 32.52 kHz instead of 32.40 kHz (0.38 % faster).
- `make review-leak` scales the leakage device's current in a copy of the netlist (schematic). The drift stays within 0.04 to 0.56 % at tt, 0.10 to 0.24 % at ss, 0.09 to 1.12 % at ff and 0.71 to 1.94 % at ff with wcs passives.
- `make review-restart` ramps the supply in 10 us and 1 ms and dips it to 0.5 and 0.3 V for 200 us, at ss and ff (schematic), rerun with the supply monitor, the dips moved to 320 us so that READY is up when they begin. The clock restarts in every case, 1.9 to 29.4 us after the supply is back. Every case passes the READY rule as well: every period after READY's rise within 1 % of the settled one (at most 0.125 %), and in the dips READY high when the dip begins and low when the supply is back. READY fell 7.8 us (ff) and 69.7 us (ss) into the dips to 0.5 V, and in the dips to 0.3 V only on the supply's way back up.
- `make review-monitor` runs plavon_bias alone on the monitor bench's slow sweep at ss with bcs passives, 0 C, over 20 mismatch samples (schematic). The rising VOK spans 0.953 to 1.033 V, every sample at or below 1.06 V, the falling VOK 0.903 to 0.965 V, and the difference between the two, read on that sweep's 1.5 mV/us ramps and so including the monitor's decision delay, 50 to 84 mV.
- `make review-leakoff` holds the leakage path off (schematic, present circuit) and reads 0.34, 0.21 and 0.46 % drift at tt, ss and ff, 0.13 % at ff with wcs passives and 0.18 and 0.66 % at the two ratio crossings. The same schematic with LCBC reads 0.19, 0.12 and 0.51 % (`make review-leak` at the modelled leakage).
- `make review-jitter` estimates the period jitter from .noise, since ngspice has no periodic noise analysis (schematic). It reads 35.5 ns rms at tt (1164 ppm of 1/32.768 kHz), 37.8 ns at ss and 36.8 ns at ff, most of it from the noise of the ramp current. doc/review/jitter.rst has the terms and what was left out.

The leaf netlists come from the drawn schematics through xschem. `make netgen-leaves` compares them by netgen with those of 82f406e, the last commit whose leaves were typed out of device tables, and doc/review/netgen_leaves.rst records the runs.

## Results tables

`make datasheet RUN_ROOT=DIR` writes the results tables of the README and the datasheet, and the datasheet's curves, from a checkout DIR in which `make test` has run. It first runs `make sweeps` in this tree for the model curves. plavon/datasheet.py then reads, from DIR:

- signoff/plavon.toml, signoff/plavon_core.toml and signoff/crossing_rows.toml with their included limits, for each row's limits, unit and bench
- build/signoff/CONFIG/spec/values.csv of each configuration, which signoff leaves with every value of every row
- the cells.spice of each bench's run folders, to tell an extracted core from a schematic
- the post.log of the drift and supply runs, the startup record at tt and the post.log of every mismatch sample, for the curves

For every row and corner it keeps the value with the least margin to the row's limits, and for a row with samples the sample that gave it. These go into doc/results.csv with the run's commit, and both tables are then written from that file alone, each between its pair of markers. The run is named by its commit, and a checkout whose tracked files differ from its commit is refused, since its run would be no commit's. A missing file, a row without values, an unreadable value or a run folder without its netlist stops the generator with an error, and neither table is written.

The mismatch row's samples come from the mismatch bench (figure mismatch.drift_pct, 20 samples at tt and 0, 27 and 70 C) where the run holds its folders (build/signoff/plavon/spec/mismatch/), and from the drift bench's samples in a run from before that bench.

`python3 -m plavon.datasheet --tables` writes the two tables again from doc/results.csv alone, for a change of their layout, and tests/test_datasheet.py checks that the committed tables are those of doc/results.csv.
