# Plavon

Plavon is an untrimmed 32.768 kHz relaxation-oscillator timebase in IHP SG13G2 for a 1.08 to 1.32 V supply. It replaces the watch crystal in the always-on wake-up domain of a sensor-node chip, with a drift within ±2 % from 0 to 70 C at under 250 nW. A self-biased reference sets a current IB = VB/R through an rppd resistor, mirrored copies of IB charge the timing capacitor C1, and a common-gate comparator trips when C1 reaches VB. plavon_bias also tells plavon_ctrl through BIASOK whether its current is up; until it is, the flip-flop stays cleared and the reset held, so the first CLK edge follows a full ramp. The control logic resets C1, shares the charge of C2 onto it and toggles a flip-flop, so the clock runs at half the ramp rate with a 50 % duty cycle. Its own technique is leakage-current-based compensation (LCBC): a gate-grounded NMOS charges C2 with its leakage current, and the start voltage that C2 leaves on C1 shortens the ramp more as temperature rises, which takes back the rising period of the rest of the loop.

```
            +------------------------------ plavon -------------------------------+
            |                                                                     |
 EN ------->| plavon_ctrl ---RUN----------> plavon_bias ---PB, PC----> plavon_core |
            |  one-shots    <--BIASOK------              ---VG---+--->  timing, C1 |
            |  toggle FF    <--VG----------------------------------+    cmp        |
            |  buffer       ---RST, SW---------------------------------> lcbc, C2  |
            |               <--CMP-----------------------------------------        |
            |      |                                                              |
            +------+--------------------------------------------------------------+
                   +--> CLK
```

## Results

Every figure in the table comes from one `signoff run signoff/plavon.toml` in `.ci/run` on a clean clone of 60b5311, with plavon_core extracted from its layout by Magic (the devices and their capacitance, `parasitics = "c"`), and plavon_bias, plavon_ctrl and the READY gates simulated from their netlists with the estimated wire loads between the units (spice/plavon_wires.spice). signoff's table labels each row "met on the schematic"; its notes name the units that have no extracted layout, and the netlists in its run folders hold plavon_core as Magic extracted it. The model rows compare the Icarus model with the same transistors, the logic rows run in Icarus and the flow rows in OpenROAD. The datasheet (doc/datasheet.md) has the same figures with its curves. Every check of that run passed, and it ends SIGNOFF PASS. signoff/pending, which CI prints after the three verdicts, lists what is still open outside signoff's checks: review cases of the design review, the missed stretch drift and the CI time.

| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|---|
| Settled full-swing cycles in 440 us | at least 8 | 10 | 12 | 15 |
| Frequency | 21.30 to 44.24 kHz | 27.34 kHz | 32.63 kHz | 39.65 kHz |
| Power (the row holds at tt) | at most 250 nW | | 142.7 nW | |
| Drift, 0 to 70 C against 27 C, 1.2 V | within ±2 % | 1.41 % | 0.88 % | 0.96 % |
| Worst drift of 20 mismatch samples, tt | within ±2.5 % | | 1.09 % (sample 5) | |
| Supply sensitivity, worst of 0, 27 and 70 C | at most 2 %/V | 0.85 %/V | 0.41 %/V | 0.58 %/V |
| First settled clock edge after 1.08 V, later of two ramps | at most 1000 us | 15.0 us | 24.8 us | 5.8 us |
| READY's CLK edge after BIASOK, both ramps (project row) | exactly 8 | 8 | 8 | 8 |
| Reference start-up within 1 % | at most 500 us | 21.0 us | 16.1 us | 18.5 us |
| Reference return ratio, DC to 10 MHz | at most 0.8 | 0.44 | 0.44 | 0.46 |
| Model period against the transistors | within 2 % | 0.03 % | 0.04 % | 0.12 % |
| Model frequency (project row, at tt) | 21.30 to 44.24 kHz | | 32.64 kHz | |
| READY testbench, failed checks and unknown outputs (Icarus) | 0 and 0 | | 0 and 0 | |
| Routing violations, worst slack at the slow and fast Liberty corners, 5 % derate (OpenROAD) | 0, at least 0 ns | | 0 violations; 0.44 ns slow, 0.18 ns fast | |

The two stretch rows read 0.88 % drift at tt (missed, at most 0.5 %) and 0.25 %/V at tt, 27 C (met, at most 0.5 %/V). At tt the bias unit draws 60.4 nA, the core 17.9 nA and the control with the READY gates 40.5 nA (osc bench, same run). The four planted faults of that configuration are caught: C1 tiled with half its units, patched into the schematic and the layout, fails the frequency row at all three corners and the model's own frequency row at tt; plavon_bias with its start-up switch MSW drained into the sense node instead of the injectors fails the bias_startup row, because at ss, 1.08 V, 0 C the reference does not start; and READY on the seventh cycle fails the READY testbench.

The same CI run judges two more configurations. signoff/plavon_core.toml holds the drawn core to the kit's DRC and LVS and to the frequency row (the figures above), and catches the layout fault that leaves out C2's top-plate vias; it ends SIGNOFF PASS. signoff/crossing_rows.toml keeps the crossing that failed on the first circuit as a row of its own: supply sensitivity at ss transistors with bcs passives, 1.08 to 1.32 V, 0 C reads 1.004 %/V (at most 2 %/V, was 2.36 %/V), SIGNOFF PASS.

Outside CI, each with its run named and recorded in doc/review/:

- `make crossings` runs the osc, drift, supply, startup and bias benches at the six crossings (sf and fs at 1.2 V, 27 C; ss at 1.08 V, 0 C with bcs passives; ff at 1.32 V, 70 C with wcs passives; ff at 1.08 V, 70 C; ss at 1.08 V, 70 C), core extracted. Every row is met; the worst drift is 1.71 % at sf, the worst supply sensitivity 1.004 %/V at ss with bcs passives, and every record holds 10 to 15 settled cycles.
- `make review-leak` scales the leakage device's current by 0.5 and 2 in a copy of the netlist (schematic): the drift stays within 0.49 to 0.72 % at tt, 0.76 to 1.16 % at ss and 0.41 to 1.25 % at ff.
- `make review-restart` ramps the supply in 10 us and 1 ms and dips it to 0.5 and 0.3 V for 200 us with EN tied high, at ss and ff (schematic): the clock restarts in every case, 3.8 to 16.3 us after the supply is back.
- `make review-leakoff` holds the leakage path off (schematic, present circuit): 1.83 %, 1.65 % and 3.46 % drift at tt, ss and ff, where the same schematic with LCBC reads 0.61 %, 0.92 % and 0.41 % (`make review-leak` at the modelled leakage).
- `make review-jitter` estimates the period jitter from .noise, since ngspice has no periodic noise analysis (schematic): 35.5 ns rms at tt (1163 ppm of 1/32.768 kHz), 37.8 ns at ss and 36.8 ns at ff, most of it from the noise of the ramp current. doc/review/jitter.rst has the terms and what was left out.

## Core layout

plavon_core is drawn by layout/plavon_core.tcl, a Magic script that places the kit's device generators and draws the wires by coordinates. Every W, L and unit count is a variable at its top, and the placement follows them. C1's six and C2's two MIM units (10.5 by 10.5 µm each) form a common-centroid array of two rows, with C2 at two points symmetric about its centre, inside a ring of 16 dummy units whose plates are tied to VSS. The PMOS mirror and cascode units of the comparator and the timing core sit in one row, all in one orientation, with a shorted dummy at each end. In the NMOS row the leakage device MLK sits beside its reference MCG, in the same orientation, and every NMOS has its own substrate ring. The core measures 101 by 78 µm (the bounding box of the GDS that `make layout` writes).

`make layout` writes build/layout/plavon_core.gds, measures LU.b and the spacing beside wide metal with our own KLayout script (layout/rules.py, which fails the build on a violation), and writes the picture below.

| Frequency, whole circuit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|
| Core extracted (CI, signoff run signoff/plavon.toml and signoff/plavon_core.toml) | 27.34 kHz | 32.63 kHz | 39.65 kHz |
| Schematic (signoff sim signoff/plavon.toml osc --schematic, on 229533a) | 29.58 kHz | 35.52 kHz | 43.63 kHz |

The extracted core runs 7.6 to 9.1 % slower than its schematic. Part of it is the wiring of the comparator's high-impedance node X, and most of the rest is the capacitance that Magic extracts from TopMetal1 to Metal5 across every MIM unit, on top of the cap_cmim devices. The capacitor units were shrunk from 10.9 to 10.5 µm so that the extracted core sits near 32.768 kHz at tt. The design failure note "Extracted core runs slow from the wiring of the comparator node" has the details.

![plavon_core layout, generated by make layout](doc/plavon_core_layout.png)

## Real-number model

model/plavon.sv is the oscillator as its period equation, in SystemVerilog for Icarus. Each ramp lasts tau_RC (1 - VS/VB) + TCMP + TRST and toggles CLK at its end, where VS is what C1 holds once C2 has shared its charge after the reset. C2 starts empty and collects ILEAK over every ramp, so the model settles the way the circuit does. Each parameter is a quadratic in temperature at the two supply ends, linear in supply between them, and ln(ILEAK) is the quadratic for the leakage current. EN low stops the model at once while CLK is low, and after CLK has fallen while it is high, as plavon_ctrl does.

The model bench of signoff/plavon.toml (plavon/model_bench.py, with the fits in plavon/model_extract.py) takes the three units at the corner from signoff and makes every parameter in its own run folder. A DC sweep of VC1 through the trip gives VB. A loop run of the three units from power-up, with SW held low, gives the ramp slope (so tau_RC counts the comparator's current), TCMP, TRST and VRES. A share run drives RST and SW from sources with the loop's timing, and gives C1 from a test current of 2 nA, C2 from a ramp with SW held closed, and the leakage charge from what six shares in a row take off the ramp, extrapolated to the settled share. These runs go at 0, 27, 50 and 70 C and at both supply ends, and the bench then runs the model and the whole circuit (the osc testbench) at the corner and prints the period error. The parameter files in model/ were written by the bench (`make model-params` writes them again), and `make sweeps` runs the model over temperature, supply and leakage on them.

The model bench's figures at each corner's own supply and temperature, from the CI run of 60b5311 (model fitted to the extracted core):

| Figure | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|
| Frequency, transistors | 27.335 kHz | 32.627 kHz | 39.646 kHz |
| Frequency, model | 27.343 kHz | 32.640 kHz | 39.597 kHz |
| Period error, model against transistors | -0.03 % | -0.04 % | +0.12 % |
| VB | 248.5 mV | 229.3 mV | 195.9 mV |
| tau_RC | 16.84 us | 14.06 us | 11.84 us |
| TCMP | 1289 ns | 1139 ns | 1051 ns |
| TRST | 88 ns | 76 ns | 120 ns |
| VRES (the reset switch's charge as it opens) | -1.20 mV | -1.67 mV | -1.65 mV |
| Leakage charge a ramp | 0.16 fC | 1.06 fC | 10.3 fC |
| Worst ratio of successive share gains | 0.58 | 0.56 | 0.36 |

The model's own frequency is held to the frequency row's range at tt by the project's row model_frequency, so that the planted C1 fault, whose transistors run at 59.4 kHz, fails it at 59.7 kHz through the model (model bench on the faulty copy at tt, outside signoff). The C1 fault is therefore listed twice in signoff/plavon.toml, once for the frequency row and once for model_frequency.

`make sweeps` runs the model from 0 to 70 C in 1 C steps at the three corners with the leakage current scaled by 1, 0 (the path held off), 0.5 and 2, and from 1.08 to 1.32 V in 10 mV steps at 0, 27 and 70 C. It also runs one transistor run for comparison. CPU times from one run of `make sweeps` on 60b5311, with no other run on the machine:

| Run | Points | CPU time |
|---|---|---|
| Model, temperature sweep at one corner and leakage scale | 71 | 0.16 to 0.19 s |
| Model, supply sweep at one corner and temperature | 25 | 0.06 to 0.09 s |
| Transistors, osc testbench at tt (schematic, 440 us, READY gates in) | 1 | 366 s |

The datasheet (doc/datasheet.md) plots the sweeps with transistor points, and `make datasheet RUN_ROOT=DIR` draws its curves and writes its results table from a checkout in which `make test` has run.

## READY logic flow

plavon_ready (rtl/plavon_ready.sv) is placed and routed by the stock OpenROAD-flow-scripts of the ihp-sg13g2 platform, with our settings in flow/config.mk. `make flow` runs it in build/flow through flow/run.sh, which keeps every output out of the flow's own folder. The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a hold margin of 0.1 ns. flow/plavon_ready.sdc puts a 30.5 us clock on CLK and a 5 % derate on cells and nets, and explains how the asynchronous EN and BIASOK are bounded. The settings that the platform needs on this machine are in config.mk as well: routing tracks on the cells' grid (flow/make_tracks.tcl), a global routing adjustment of 0.3 (flow/fastroute.tcl), clock tree clusters of 8 and fill cells without decaps, placed before detailed routing (flow/fill.tcl).

The flow bench of signoff/plavon.toml (plavon/flow_bench.py) runs the whole flow afresh in its own folder, reads the router's violation count, and times the routed block with flow/sta.tcl in OpenROAD, one corner at a time, on the flow's final database and parasitics. The flow takes about 60 s of wall time and 70 s of CPU time.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst slack of setup, hold, recovery and removal, 5 % derate | 0.429 ns (hold) | 0.180 ns (hold) |
| Routing violations | 0 | |

`make ready-spice` writes spice/plavon_ready.spice from the flow's final netlist with flow/ready_spice.tcl, a Yosys script that keeps the kit's port order of each cell and leaves out fill and decap cells. The top places plavon_ready inside plavon_units on the control supply. There it adds 12.3 nA to the control unit's current at tt, and the power at tt goes from 127.7 to 142.5 nW (`signoff sim signoff/plavon.toml osc --corner tt --samples 0`, before and after, at 32.627 kHz both times).

The startup bench counts, for each ramp, the rising CLK edges from the last rise of BIASOK up to and including the one on which READY rises (ready_cycle). Every level is taken against the supply, as the logic sees it, so that edges during a slow ramp count too. At tt both ramps read 8 (`signoff sim signoff/plavon.toml startup --corner tt --samples 0`), and the first settled edge stays at 10.8 and 24.8 us. Note that in the 1 ms ramp BIASOK rises at 361 us with the supply at 0.43 V, the clock starts at 0.57 V with short periods, and READY rises at 588 us with the supply at 0.70 V. That is 312 us before the supply reaches 1.08 V, while the period is still 27.5 us against the settled 30.6 us. The specification has no row on READY, so the project's own row ready_cycle holds it to the eighth edge. signoff/pending lists the early READY on a slow ramp.

The gate netlist has more transistors than the oscillator itself (20 cells) and slows a whole-circuit transient by about 2.5 times. At tt the osc bench took 323 s of CPU against 126 s before, and the startup bench, whose records now run on until READY has risen at ss, took 927 s against 271 s. The gates only watch CLK, EN and BIASOK, and the osc bench read 32.627 kHz with and without them, so the drift and supply benches, which hold 23 and 9 transients, simulate plavon_osc, the oscillator without the READY gates, and the osc, startup and model benches simulate the whole top with them. The startup bench holds READY's cycle to 8 at every corner in the project's row ready_cycle.

## Use

Two commands do all the set-up on a fresh machine:

    make sim      # the whole circuit at typical: prints frequency and power, writes doc/osc_tt.png
    .ci/run       # installs what is missing, builds every netlist and runs the tests

`make test` is the test command: pytest, then `signoff run` whole on signoff/plavon.toml, signoff/plavon_core.toml and signoff/crossing_rows.toml side by side (make -j3, each report printed whole as its run ends), then the pending list. The Makefile makes a Python venv in .venv on first use. The review runs of the design review are `make review-core`, `make review-enable`, `make review-leakoff`, `make review-leak` (drift with the leakage device's current scaled by 0.5 and 2) and `make review-restart` (supply dips and ramps with EN tied high), and their results are in doc/review/ (doc/design_review.rst has the summary). `make crossings` runs the osc, drift, supply, startup and bias benches at the six crossings of signoff/crossings.toml with the core extracted, which CI does not run, and writes doc/review/crossings.rst; the one crossing that failed on the first circuit runs in CI as signoff/crossing_rows.toml.

The leaf netlists come from the drawn schematics through xschem. `make netgen-leaves` compares them by netgen with those of 82f406e, the last commit whose leaves were typed out of device tables, and doc/review/netgen_leaves.rst records the runs.

![CLK and VC1 at typical](doc/osc_tt.png)

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic with the kit's device generators, Netgen, KLayout (the binary for the layout picture, its Python module for our own rule check), Icarus Verilog for the model and the READY testbench, Yosys and OpenROAD-flow-scripts (found through FLOW_HOME, /opt/orfs/flow on this machine) for the READY logic, Python 3.11 with the packages of requirements.txt (installed into .venv by the Makefile), the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A check that fails ends the run SIGNOFF OPEN if signoff/pending lists it and SIGNOFF FAIL if not. signoff/pending also lists what signoff does not judge (review cases, the stretch drift, the CI time), and `make test` prints it after the verdicts.

## Bench CPU times

CPU time of each bench at tt on one ngspice thread, from `signoff sim signoff/plavon.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time, core extracted, with other runs sharing the 8 cores (one thread a core). It includes the kit's model load of a few seconds for each deck. The osc and startup figures are for the top with the READY gates (on dbfe280, which added them), the others for the circuit without them (drift and bias on 21fd94c, supply on 229533a, before the gates).

| Bench | Transients | CPU time | A transient |
|---|---|---|---|
| osc | one of 440 us, READY gates in | 323 s | 323 s |
| drift | four of 320 us, at 0, 27, 50 and 70 C | 321 s | 80 s |
| supply | three of 320 us (1.08, 1.2 and 1.32 V) at each of 0, 27 and 70 C | 838 s | 93 s |
| startup | on dbfe280: one of 180 us after a 10 us ramp, one of 1.16 ms with a 1 ms ramp, READY gates in. The present deck runs 320 us and 1.35 ms, with steps of at most 100 ns on the slow ramp, and was not timed alone | 927 s | |
| bias | one of 200 us and two AC runs in each of two core states | 71 s | |
| model | trip sweeps, loop and share runs at 0, 27, 50 and 70 C and both supply ends, one osc run, the model | 575 s (4.1 min wall, three runs at a time) | |
| logic | the READY testbench in Icarus | under 1 s | |
| flow | the stock OpenROAD flow and two timing runs | 70 s (about 60 s wall) | |

The whole-circuit transients take 80 to 323 s each, above the 60 s we aimed at. The extracted core adds its wiring capacitance and nodes, the tight tolerances that settling needs stay (reltol 1e-5, abstol 1e-15, chgtol 1e-15), and the READY gates more than double the devices of a run that holds them. signoff/pending lists this.

The whole of `.ci/run` took 29 minutes on 8 cores on a clean clone of 27f587d, before the model and the READY logic. With them it took 69 minutes on f00ebb8 (signoff/plavon.toml spec 47 minutes, faults 22 minutes), whose startup run at ss stopped on its time step and whose flow bench could not start under make -j. On a clean clone of 60b5311, with both mended, it took 74 minutes on 8 cores, the time of signoff/plavon.toml (spec 55 minutes, faults 19 minutes), with signoff/plavon_core.toml and signoff/crossing_rows.toml (about 13 minutes each) alongside, and all three configurations ended SIGNOFF PASS. The three startup transients, 17 to 23 minutes each, begin 32 minutes into the spec stage, after the osc, drift and supply runs, and in its last 7 minutes at most three cores are busy (times read from the run folders). Moving the startup and model benches to the head of signoff/plavon.toml did not start them sooner: in the CI run of a1f35df, stopped after 10 minutes, the osc and drift runs again started first, in the order of the specification's rows, which the locked limits hold. Getting near 30 minutes needs fewer devices or shorter records in the runs that hold the READY gates, and signoff/pending lists it.

## Files

| Path | Contents |
|---|---|
| cells/ | the leaf cells drawn in xschem, and the gate leaves and starved sources of plavon_ctrl with their symbols |
| spice/ | plavon_core, the top and the estimated wire loads, hand-written, and the gate netlist of plavon_ready from `make ready-spice` |
| benches/ | ngspice testbenches, benches/model/ for the block runs of the model bench, benches/logic/ for the READY testbench, and benches/review/ for the review runs |
| plavon/ | measurement, post scripts, the command benches (bias, model, logic, flow), the model sweeps, the datasheet curves and the review runners |
| signoff/ | the configurations, the locked limits, the pending list and the crossings configuration |
| layout/ | the core layout script for Magic, our own check of LU.b and the wide-metal spacing, and the script that draws the layout picture |
| doc/ | the datasheet with its curves, the design review, generated review figures, the generated layout picture and notes on design failures |
| mk/ | the review targets, the flow targets, the model targets (parameters, sweeps, datasheet) and the netgen comparison of the leaf netlists |
| flow/ | the OpenROAD flow settings of plavon_ready, its SDC, the timing script of the flow bench and the SPICE writer |
| rtl/ | plavon_ready in SystemVerilog |
| model/ | the real-number model, its sweep testbench and the parameter files that the model bench wrote at the three corners |
