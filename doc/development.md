# Plavon development notes

These notes keep how the design and its CI time got where they are, with the attempts that did not work. The design failures met on the way have notes of their own in doc/failures/, and the present CPU time of each bench is in the CPU table (doc/cpu_time.md).

## Extracted core and capacitor size

Once plavon_core was drawn and every row simulated its extracted netlist, the whole circuit ran 7.6 to 9.1 % slower than its schematic (29.58, 35.52 and 43.63 kHz on the schematic at ss, tt and ff on 229533a, against 27.34, 32.63 and 39.65 kHz extracted). Part of it is the wiring of the comparator's high-impedance node X, and most of the rest is the capacitance that Magic extracts from TopMetal1 to Metal5 across every MIM unit. We shrank the capacitor units from 10.9 to 10.5 µm so that the extracted core sits near 32.768 kHz at tt.

## READY gates in the top

dbfe280 placed the gate netlist of plavon_ready in the top. It has more transistors than the oscillator itself and slows a whole-circuit transient by about 2.5 times. At tt the osc bench took 323 s of CPU against 126 s before, and the startup bench, whose records then ran on until READY had risen at ss, took 927 s against 271 s. The power at tt went from 127.7 to 142.5 nW at the same 32.627 kHz. Since the gates only watch CLK, EN and BIASOK, 21fd94c moved the drift and supply benches, which hold 23 and 9 transients, to plavon_osc, the oscillator without the gates.

## Bench CPU times as first measured

Before the CPU table, we measured each bench at tt on one ngspice thread with `signoff sim signoff/plavon.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time, core extracted, with other runs sharing the 8 cores (one thread a core). The times include the kit's model load of a few seconds for each deck. The osc and startup figures are for the top with the READY gates (on dbfe280, which added them), the others for the circuit without them (drift and bias on 21fd94c, supply on 229533a, before the gates).

| Bench | Transients | CPU time | A transient |
|---|---|---|---|
| osc | one of 440 us, READY gates in | 323 s | 323 s |
| drift | four of 320 us, at 0, 27, 50 and 70 C | 321 s | 80 s |
| supply | three of 320 us (1.08, 1.2 and 1.32 V) at each of 0, 27 and 70 C | 838 s | 93 s |
| startup | on dbfe280, one of 180 us after a 10 us ramp and one of 1.16 ms with a 1 ms ramp, READY gates in | 927 s | |
| bias | one of 200 us and two AC runs in each of two core states | 71 s | |
| model | trip sweeps, loop and share runs at 0, 27, 50 and 70 C and both supply ends, one osc run, the model | 575 s (4.1 min wall, three runs at a time) | |
| logic | the READY testbench in Icarus | under 1 s | |
| flow | the stock OpenROAD flow and two timing runs | 70 s (about 60 s wall) | |

The startup deck that followed runs 320 us and 1.35 ms, with steps of at most 100 ns on the slow ramp, and was not timed alone. The whole-circuit transients took 80 to 323 s each, above the 60 s we aimed at. The extracted core adds its wiring capacitance and nodes, the tight tolerances that settling needs stay (reltol 1e-5, abstol 1e-15, chgtol 1e-15), and the READY gates more than double the devices of a run that holds them. signoff/pending lists this as bench_cpu_time.

## CI time

The whole of `.ci/run` took 29 minutes on 8 cores on a clean clone of 27f587d, before the model and the READY logic. With them it took 69 minutes on f00ebb8 (signoff/plavon.toml spec 47 minutes, faults 22 minutes). In that run the startup run at ss stopped on its time step, and the flow bench could not start under make -j (design failure notes "Start-up run stops on the slow ramp at the slow corner" and "Flow stops under make -j").

On a clean clone of 60b5311, with both mended, it took 74 minutes on 8 cores, the time of signoff/plavon.toml (spec 55 minutes, faults 19 minutes), with signoff/plavon_core.toml and signoff/crossing_rows.toml (about 13 minutes each) alongside. All three configurations ended SIGNOFF PASS. The three startup transients, 17 to 23 minutes each, began 32 minutes into the spec stage, after the osc, drift and supply runs, and in its last 7 minutes at most three cores were busy (times read from the run folders).

We then moved the startup and model benches to the head of signoff/plavon.toml (a1f35df), hoping to start their long runs first. It did not start them sooner. In the CI run of a1f35df, stopped after 10 minutes, the osc and drift runs again started first, in the order of the specification's rows, which the locked limits hold, so 7eecb95 restored the bench order. Getting near 30 minutes needs fewer devices or shorter records in the runs that hold the READY gates, and signoff/pending lists it.

The lock was then copied again with its rows in the order of their longest runs, and the cuts in the CPU table (doc/cpu_time.md) followed: the mismatch row on a bench of its own at three temperatures, shorter records where the periods settle from the second one, the READY gates only where a row needs them, the C1 fault planted once, and trapezoidal integration from a tolerance study (doc/tolerance_study.rst). On a clean clone of acf98d4 `.ci/run` then took 29.4 minutes on 8 cores, and its bench runs summed 188.5 CPU-minutes.

## Supply monitor

The monitor's failures on the way are recorded in doc/failures/ (the notes whose names begin with monitor): a long thick-oxide sense device that was too slow on a fast drop, a diode-and-mirror form whose hysteresis oscillated, a sink that drew twice its current through drain-induced barrier lowering, a PTAT gate level that a falling supply pulled down, an output late on a deep drop at ss, a hysteresis switch and an output pull-down that made the simulator lose its time step as the monitor switched. The thresholds were tried on plavon_bias alone on the monitor bench's sweep (signoff sim on working decks that are not kept), then on the whole circuit with the monitor bench. With the monitor in, `make review-restart` was rerun with a READY rule of its own (doc/review/restart_runs.rst), and its dips were moved from 200 to 320 us, since at ss READY rose only after the old dip had begun, which left READY's fall untested there.

## First-order drift

With the leakage path held off, the first circuit's frequency fell 1.83 % from 27 to 70 C at tt and 3.47 % at ff, and LCBC took back all of it. The ff loss came first. `make review-ramp` reads the current into C1 against VB/R with VC1 held at mid-ramp, and on 1298ebe that ratio fell 1.88 % from 0 to 70 C at ff. The thin-oxide enable switch on PB leaked 445 pA beside the mirror's reference device there (design failure note "Ramp current lost at hot ff through the PB enable switch"). A thick-oxide switch left the ratio flat to 0.05 % at every corner, and the held-off drift at ff fell to 1.55 %, about tt's.

The resistor then took the linear part. We fitted the held-off curves of tt, ss and ff with the coefficients of the kit's two resistors and LCBC's on/off ratio from the earlier runs, and looked for the rhigh fraction and the LCBC scale that kept every corner and both resistor-ratio crossings inside 1 %. Three rhigh strips of the rppd's 96 um in series with 181 rppd strips (about 9.5 % of R in rhigh) nulled about 70 % of the period's slope at tt on the schematic. LCBC then needed about a third of its old share. The leakage device's length went from 8 to 20, 40 and 50 um, each run on the schematic at tt, ss, ff, ff with wcs passives and the two ratio crossings (design failure note "Leakage device that shrank less than its length grew"). At 50 um every case read 0.85 % or less on the schematic, and tt 0.15 %. `make crossings` on the extracted core then read 1.20 % at ss with bcs passives, because the extracted core falls about 65 ppm/K faster with temperature than the schematic (design failure note "Composite resistor sized on the schematic"). With a fourth rhigh strip (175 rppd strips, about 12.7 % in rhigh) the drift testbench on the extracted core read 0.26 % at tt, 0.40 % at ss, 0.18 % at ff, 0.82 % at ff with wcs passives, 0.92 % at ss with bcs passives, 0.43 % at sf and 0.06 and 0.59 % at the two ratio crossings (signoff sim on the review configuration).

The smaller leakage device then showed two slow starts in `make crossings`. Its node NL ran beside the VDD track in the layout and took about 150 us to bleed off what the supply ramp coupled onto it, so the supply testbench at fs found no settled period at 1.32 V (design failure note "Leakage node charged by its VDD neighbour at power-up"); NL now runs between VC2 and VSS. And ss at 1.08 V, 70 C ran 1 % slower, one period short of the 440 us osc record, so the record now runs 480 us (design failure note "Osc record one period short at the slowest crossing").
