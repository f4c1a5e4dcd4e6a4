# Plavon implementation

Plavon is built from three transistor units and a block of standard cells. plavon_bias and plavon_ctrl are xschem schematics, plavon_core is drawn in Magic and simulated as Magic extracts it, and plavon_ready is synthesised and routed by the stock OpenROAD flow. The top (spice/plavon.spice) joins them with the estimated wire loads of spice/plavon_wires.spice. The leaf netlists come from the drawn schematics through xschem.

## Core layout

plavon_core is drawn by layout/plavon_core.tcl, a Magic script that places the kit's device generators and draws the wires by coordinates. Every W, L and unit count is a variable at its top, and the placement follows them. C1's six and C2's two MIM units (10.5 by 10.5 µm each) form a common-centroid array of two rows, with C2 at two points symmetric about its centre, inside a ring of 16 dummy units whose plates are tied to VSS. The PMOS mirror and cascode units of the comparator and the timing core sit in one row, all in one orientation, with a shorted dummy at each end. In the NMOS row the leakage device MLK sits beside its reference MCG, in the same orientation, and every NMOS has its own substrate ring. The core measures 143 by 78 µm (the bounding box of the GDS that `make layout` writes).

`make layout` writes build/layout/plavon_core.gds, measures LU.b and the spacing beside wide metal with our own KLayout script (layout/rules.py, which fails the build on a violation), and draws the picture below into build/layout/; `make datasheet` copies the picture of the signoff run that its tables come from into doc/

| Frequency, whole circuit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|
| Core extracted (CI, signoff run of a6e4360, signoff/plavon.toml) | 26.49 kHz | 32.40 kHz | 40.54 kHz |
| Schematic (`signoff sim signoff/plavon.toml osc --schematic`, on 229533a) | 29.58 kHz | 35.52 kHz | 43.63 kHz |

On 229533a the extracted core ran 7.6 to 9.1 % slower than its schematic, and on the present circuit the drift testbench at tt, 1.2 V and 27 C reads 35.34 kHz on the schematic (``make review-leak``) and 32.40 kHz with the core extracted (signoff run of a6e4360), 8.3 % slower. Part of it is the wiring of the comparator's high-impedance node X, and most of the rest is the capacitance that Magic extracts between the plates of C1 beside the cap_cmim devices, about 6 fF a unit. A unit extracted alone gets only 0.73 fF of it, the fringe from TopMetal1's edge to the Metal5 rim outside the MIM, and the rest comes from the straps, dummy plates and feeds around the units, all of it real (``make review-mim``, MIM overlap in the extracted core). The capacitor units were shrunk from 10.9 to 10.5 µm so that the extracted core sits near 32.768 kHz at tt. The design failure note "Extracted core runs slow from the wiring of the comparator node" has the details.

![plavon_core layout, drawn by make layout and copied from the signoff run of the results tables by make datasheet](plavon_core_layout.png)

## Real-number model

model/plavon.sv is the oscillator as its period equation, in SystemVerilog for Icarus. Each ramp lasts tau_RC (1 - VS/VB) + TCMP + TRST and toggles CLK at its end, where VS is what C1 holds once C2 has shared its charge after the reset. C2 starts empty and collects ILEAK over every ramp, so the model settles the way the circuit does. Each parameter is a quadratic in temperature at the two supply ends, linear in supply between them, and ln(ILEAK) is the quadratic for the leakage current. EN low stops the model at once while CLK is low, and after CLK has fallen while it is high, as plavon_ctrl does.

The model bench of signoff/plavon.toml (plavon/model_bench.py, with the fits in plavon/model_extract.py) takes the three units at the corner from signoff and makes every parameter in its own run folder:

- A DC sweep of VC1 through the trip gives VB.
- A loop run of the three units from power-up, with SW held low, gives the ramp slope (so tau_RC counts the comparator's current), TCMP, TRST and VRES.
- A share run drives RST and SW from sources with the loop's timing. It gives C1 from a test current of 2 nA, C2 from a ramp with SW held closed, and the leakage charge from what six shares in a row take off the ramp, extrapolated to the settled share.

These runs go at 0, 27, 50 and 70 C and at both supply ends. The bench then runs the model and the whole circuit without the READY gates (benches/clock.sp, 260 us) at the corner and prints the period error. The parameter files in model/ were written by the bench in the CI run of a6e4360 (`make model-params` writes them again), and `make sweeps` runs the model over temperature, supply and leakage on them.

The model bench's figures at each corner's own supply and temperature, from the CI run of a6e4360 (model fitted to the extracted core, whole circuit without the READY gates, trapezoidal integration):

| Figure | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|
| Frequency, transistors | 26.491 kHz | 32.397 kHz | 40.545 kHz |
| Frequency, model | 26.500 kHz | 32.409 kHz | 40.552 kHz |
| Period error, model against transistors | -0.03 % | -0.04 % | -0.02 % |
| VB | 248.9 mV | 229.2 mV | 196.6 mV |
| tau_RC | 17.41 us | 14.13 us | 11.31 us |
| TCMP | 1293 ns | 1141 ns | 970 ns |
| TRST | 93 ns | 79 ns | 118 ns |
| VRES (the reset switch's charge as it opens) | -1.13 mV | -1.52 mV | -1.33 mV |
| Leakage charge a ramp | 0.13 fC | 0.40 fC | 2.92 fC |
| Worst ratio of successive share gains | 0.59 | 0.58 | 0.55 |

The model's own frequency is held to the frequency row's range at tt by the project's row model_frequency, so that the planted C1 fault, whose transistors run at 59.36 kHz, fails it at 59.63 kHz through the model (model bench on the faulty copy at tt, planted fault of the signoff run of 55dc4a2). signoff/plavon.toml now plants the C1 fault through the model bench alone (c1_half_units_model).

`make sweeps` runs the model from 0 to 70 C in 1 C steps at the three corners with the leakage current scaled by 1, 0 (the path held off), 0.5 and 2, and from 1.08 to 1.32 V in 10 mV steps at 0, 27 and 70 C. It also runs one transistor run for comparison (`signoff sim signoff/plavon.toml osc --corner tt --schematic`). CPU times from one run of `make sweeps` on the parameters of the CI run of a6e4360, with nothing else running:

| Run | Points | CPU time |
|---|---|---|
| Model, temperature sweep at one corner and leakage scale | 71 | 0.12 to 0.17 s |
| Model, supply sweep at one corner and temperature | 25 | 0.06 to 0.07 s |
| Transistors, osc testbench at tt (schematic, 480 us, READY gates and monitor in, trapezoidal integration) | 1 | 230 s |

The datasheet plots the sweeps with transistor points.

## Supply monitor

plavon_bias puts out two levels. IBOK is high while the bias current is up; it holds the reset and clears the flip-flop in plavon_ctrl, as BIASOK did before. BIASOK is IBOK gated by the supply monitor, plavon_monitor (cells/plavon_monitor.sch), and goes only to plavon_ready, which it clears. So the clock runs on through a dip while READY falls, no high phase is cut short by the monitor, and the monitor never pulls the start-up sense node SG.

The monitor compares VDD with VGT + VSG, where VSG is that of a thick-oxide PMOS stack (5 units of 0.3 by 4 um) carrying IB/10, sunk from S by two stacked units on VG. VGT is a PTAT level, n VT ln 1800 of a pair of thin-oxide NMOS devices in weak inversion at about IB/100, held on 380 fF of MIM. The thick-oxide VSG falls with temperature and rises with process; VGT rises with temperature and offsets part of that, so that the threshold spreads least over the corners of any form tried (design failure notes: the long sense device, the diode and mirror). A PMOS referenced to VDD turns S into MONB against a pull-down of about IB/20, so the decision comes while the supply is still falling, and MONB adds IB/33 to the sink for the hysteresis, switched from below. The pull-down carries current only while MONB is pulled up; at IB/100 it let the output NOR sit near mid-rail after a dip, where the simulator lost its time step (design failure note: the monitor's output at mid-rail). A NOR with IBOK and two inverters give BIASOK.

VOK is set by what it guards. Falling, it lies at least 20 mV above the supply at which the period has moved 1 % from its value at 1.08 V (vok_margin), rising at most at 1.06 V at ss, 0 C with bcs passives (vok_rise), with at least 20 mV between its rising and falling VOK as read on 1.5 mV/us supply ramps, which includes the monitor's decision delay, so the static thresholds lie closer (vok_hysteresis), BIASOK falls within 5 us of VDD going below the falling VOK (vok_delay), and the monitor draws at most 5 nA (monitor_current). These are the project's rows; the results tables give the figures. The monitor draws most at ss with bcs passives, where IB is largest, and the trim's code with the most IB will raise IB by about a third, so the monitor's current and its rising VOK must be checked again at that code once the trim is built.

The monitor bench (benches/monitor.sp) runs the oscillator without the READY gates, EN tied high, with the supply through 1 kohm from 1.2 V down to 0.66 V and back to 1.1 V at 1.5 mV/us, then down to 0.7 V in 5 us. plavon/monitor.py cuts the record into the slow falling sweep, the slow rising sweep and the fast drop by the slope of VDD, judges BIASOK against VDD, and reads the period on the falling sweep, so VOK and the supply at which the period moved 1 % come from the same run. Where the period stays within 1 % down to the lowest supply read, vok_margin_mv is a lower bound, the falling VOK less that supply. The monitor's current is measured on a second plavon_monitor on its own supply, fed from the same VG, PB and IBOK, since plavon_bias has one supply pin. A run takes 138 to 166 s of CPU time in signoff/plavon.toml and 220 s at the ss crossing with bcs passives (CI run of 55dc4a2, doc/cpu_time.md).

The startup bench prints ready_period_error_pct, the largest deviation of any CLK period from READY's rise on from the settled period at the end of the record, on both ramps. The 1 ms record now runs until 400 us after the supply reaches 1.06 V, the highest rising VOK allowed, so that READY's eight periods and three more fall inside it at ss, as on the 10 us ramp.

## READY logic flow

plavon_ready (rtl/plavon_ready.sv) is placed and routed by the stock OpenROAD-flow-scripts of the ihp-sg13g2 platform, with our settings in flow/config.mk. `make flow` runs it in build/flow through flow/run.sh, which keeps every output out of the flow's own folder. The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a hold margin of 0.1 ns. flow/plavon_ready.sdc puts a 30.5 us clock on CLK and a 5 % derate on cells and nets, and explains how the asynchronous EN and BIASOK are bounded. The settings that the platform needs on this machine are in config.mk as well: routing tracks on the cells' grid (flow/make_tracks.tcl), a global routing adjustment of 0.3 (flow/fastroute.tcl), clock tree clusters of 8 and fill cells without decaps, placed before detailed routing (flow/fill.tcl).

The flow bench of signoff/plavon.toml (plavon/flow_bench.py) runs the whole flow afresh in its own folder, reads the router's violation count, and times the routed block with flow/sta.tcl in OpenROAD, one corner at a time, on the flow's final database and parasitics. The flow takes about 60 s of wall time and 70 s of CPU time.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst slack of setup, hold, recovery and removal, 5 % derate | 0.429 ns (hold) | 0.180 ns (hold) |
| Routing violations | 0 | |

`make ready-spice` writes spice/plavon_ready.spice from the flow's final netlist with flow/ready_spice.tcl, a Yosys script that keeps the kit's port order of each cell and leaves out fill and decap cells. The top places plavon_ready inside plavon_units on the control supply. There it adds 12.3 nA to the control unit's current at tt, and the power at tt goes from 127.7 to 142.5 nW (`signoff sim signoff/plavon.toml osc --corner tt --samples 0`, before and after, at 32.627 kHz both times).

The startup bench counts, for each ramp, the rising CLK edges from the last rise of BIASOK up to and including the one on which READY rises (ready_cycle). Every level is taken against the supply, as the logic sees it, so that edges during a slow ramp count too. Before the supply monitor, BIASOK rose at 0.43 V on the 1 ms ramp at tt and READY at 0.70 V, while the period was still 27.5 us against the settled 30.6 us. BIASOK now rises only once the supply passes the monitor's rising VOK, and the row ready_period holds every period after READY to 1 % of the settled one.

The gate netlist has more transistors than the oscillator itself (20 cells) and slows a whole-circuit transient by about 2.5 times. The gates only watch CLK, EN and BIASOK, and the osc bench read 32.627 kHz with and without them. So only the osc bench (for the power row) and the startup bench (for ready_cycle) simulate the whole top with them. The drift, mismatch and supply benches, the model bench's transistor comparison and the core configuration's frequency bench (benches/clock.sp) simulate plavon_osc, the oscillator without the READY gates. The development notes give the CPU times before and after.

## Files

| Path | Contents |
|---|---|
| cells/ | the leaf cells drawn in xschem, the supply monitor of plavon_bias with its symbol, and the gate leaves and starved sources of plavon_ctrl with their symbols |
| spice/ | plavon_core, the top and the estimated wire loads, hand-written, and the gate netlist of plavon_ready from `make ready-spice` |
| benches/ | ngspice testbenches, benches/model/ for the block runs of the model bench, benches/logic/ for the READY testbench, and benches/review/ for the review runs |
| plavon/ | measurement, post scripts, the command benches (bias, model, logic, flow), the model sweeps, the datasheet curves and results tables, the CPU table, and the scripts that turn the review runs into doc/review/ |
| signoff/ | the configurations, the locked limits, the pending list and the review configuration with the crossings |
| layout/ | the core layout script for Magic, our own check of LU.b and the wide-metal spacing, and the script that draws the layout picture |
| doc/ | the datasheet with its curves and results values, the design review, generated review figures, the generated layout picture, notes on design failures and these notes |
| mk/ | the review targets, the flow targets, the model targets (parameters, sweeps, datasheet), the CPU table and the netgen comparison of the leaf netlists |
| flow/ | the OpenROAD flow settings of plavon_ready, its SDC, the timing script of the flow bench and the SPICE writer |
| rtl/ | plavon_ready in SystemVerilog |
| model/ | the real-number model, its sweep testbench and the parameter files that the model bench wrote at the three corners |
| tests/ | pytest cases of the measurement and generator code, with their recorded inputs in tests/cases/, and the planted faults in tests/faults/ |
