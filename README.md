# Plavon

Plavon is an untrimmed 32.768 kHz relaxation-oscillator timebase in IHP SG13G2 for a 1.08 to 1.32 V supply. It replaces the watch crystal in the always-on wake-up domain of a sensor-node chip, with a drift within ±2 % from 0 to 70 C at under 250 nW. A self-biased reference sets a current IB = VB/R through an rppd resistor, mirrored copies of IB charge the timing capacitor C1, and a common-gate comparator trips when C1 reaches VB. The control logic then resets C1, shares the charge of C2 onto it and toggles a flip-flop, so the clock runs at half the ramp rate with a 50 % duty cycle. Its own technique is leakage-current-based compensation (LCBC): a gate-grounded NMOS charges C2 with its leakage current, and the start voltage that C2 leaves on C1 shortens the ramp more as temperature rises, which takes back the rising period of the rest of the loop.

```
            +-------------------------- plavon ---------------------------+
 EN ------->| plavon_ctrl --RUN--> plavon_bias --VG, PB, PC--> plavon_core |
            |   ^  |                                 plavon_timing  C1     |
            |   |  +--RST, SW----------------------> plavon_cmp     CMP ---+--+
            |   +--------------------------CMP----- plavon_lcbc   C2      |  |
            |   one-shots, toggle flip-flop, buffer                       |  |
            +-----------------------------------------------------+-------+  |
                                                                  +--> CLK   |
```

## Results

The figures below come from the schematic with junction areas and the estimated wire loads of spice/plavon_wires.spice, in a run made before the core was drawn. The model and the READY logic are not built yet, and signoff/pending lists them with every row and review case that is not met yet. The core's own figures with its layout extracted follow in the next section.

| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|---|
| Settled full-swing cycles in 440 us | at least 8 | 9 | 12 | 15 |
| Frequency | 21.30 to 44.24 kHz | 27.26 kHz | 32.75 kHz | 39.96 kHz |
| Power (the row holds at tt) | at most 250 nW | 99.8 nW | 125.9 nW | 177.9 nW |
| Drift, 0 to 70 C against 27 C, 1.2 V | within ±2 % | 1.03 % | 0.66 % | 0.90 % |
| Worst drift of 20 mismatch samples, tt | within ±2.5 % | | 0.87 % | |
| Supply sensitivity, worst of 0, 27 and 70 C | at most 2 %/V | 1.34 %/V | 0.37 %/V | 0.89 %/V |
| First settled clock edge after 1.08 V, later of two ramps | at most 1000 us | 31.2 us | 24.0 us | 23.7 us |
| Reference start-up within 1 % | at most 500 us | 38.3 us | 32.2 us | 20.1 us |
| Reference return ratio, DC to 10 MHz | at most 0.8 | 0.51 | 0.51 | 0.53 |

All figures come from one `signoff run signoff/plavon.toml` on a clean clone (benches osc, drift, supply, startup and bias), on the schematic. The drift row asks for the extracted core, and this run predates the layout, so its figures are schematic figures. The two stretch rows read 0.66 % drift (missed, at most 0.5 %) and 0.25 %/V at tt (met, at most 0.5 %/V). At tt the bias unit draws 60.2 nA, the core 17.7 nA and the control 26.9 nA (osc). The drift with the leakage path held off is 1.88 %, 1.67 % and 3.65 % at tt, ss and ff (`make review-leakoff`, schematic), so LCBC takes back about two thirds of it.

## Core layout

plavon_core is drawn by layout/plavon_core.tcl, a Magic script that places the kit's device generators and draws the wires by coordinates. Every W, L and unit count is a variable at its top, and the placement follows them. C1's six and C2's two MIM units form a common-centroid array of two rows, with C2 at two points symmetric about its centre, inside a ring of 16 dummy units whose plates are tied to VSS. The PMOS mirror and cascode units of the comparator and the timing core sit in one row, all in one orientation, with a shorted dummy at each end. In the NMOS row the leakage device MLK sits beside its reference MCG, in the same orientation, and every NMOS has its own substrate ring. The core measures 104 by 80 µm.

`make layout` writes build/layout/plavon_core.gds, measures LU.b and the spacing beside wide metal with our own KLayout script (layout/rules.py, which fails the build on a violation), and writes the picture below. signoff/plavon_core.toml judges the core on its own: the kit's DRC, LVS, the frequency row on the whole circuit with the core extracted, and the planted fault that leaves out C2's top-plate vias.

| Frequency, whole circuit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C |
|---|---|---|---|
| Core extracted (signoff run signoff/plavon_core.toml, SIGNOFF PASS) | 25.42 kHz | 30.34 kHz | 36.59 kHz |
| Schematic (table above) | 27.26 kHz | 32.75 kHz | 39.96 kHz |

The extracted core runs 7 to 8 % slower. Part of it is the wiring of the comparator's high-impedance node X, and most of the rest is the capacitance that Magic extracts from TopMetal1 to Metal5 across every MIM unit, about 36 fF on VC1 and 10 fF on VC2, on top of the cap_cmim devices. The design failure note "Extracted core runs slow from the wiring of the comparator node" has the details. The other rows of signoff/plavon.toml now simulate the extracted core too and have not been rerun as a whole.

![plavon_core layout, generated by make layout](doc/plavon_core_layout.png)

## Use

Two commands do all the set-up on a fresh machine:

    make sim      # the whole circuit at typical: prints frequency and power, writes doc/osc_tt.png
    .ci/run       # installs what is missing, builds every netlist and runs the tests

`make test` is the test command: pytest, then `signoff run signoff/plavon.toml` whole, then the pending list. The Makefile makes a Python venv in .venv on first use. The review runs of the design review are `make review-core`, `make review-enable`, `make review-leakoff`, `make review-leak` (drift with the leakage device's current scaled by 0.5 and 2) and `make review-restart` (supply dips and ramps with EN tied high), and their results are in doc/review/ (doc/design_review.rst has the summary). `make crossings` runs the osc, drift, supply, startup and bias benches at the crossings of signoff/crossings.toml, which CI does not run, and writes doc/review/crossings.rst.

The leaf netlists come from the drawn schematics through xschem. `make netgen-leaves` compares them by netgen with those of 82f406e, the last commit whose leaves were typed out of device tables, and doc/review/netgen_leaves.rst records the runs.

![CLK and VC1 at typical](doc/osc_tt.png)

## Tools

ngspice 45 with the kit's OSDI models, xschem, Python 3.11 with the packages of requirements.txt (installed into .venv by the Makefile), the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the model and READY logic exist the verdict is SIGNOFF OPEN at best, with the open items printed from signoff/pending.

## Bench CPU times

CPU time of each bench at tt on one ngspice thread, from `signoff sim signoff/plavon.toml BENCH --corner tt --samples 0` under /usr/bin/time, with the five benches and a review target sharing the 8 cores. It includes the kit's model load of a few seconds for each deck.

| Bench | Transients | CPU time | A transient |
|---|---|---|---|
| osc | one of 440 us | 96 s | 96 s |
| drift | four of 320 us | 252 s | 63 s |
| supply | three of 320 us at each of 0, 27 and 70 C | 580 s | 64 s |
| startup | one of 180 us after a 10 us ramp, one of 1.16 ms with a 1 ms ramp | 177 s | |
| bias | one of 200 us and two AC runs in each of two core states | 62 s | |

The whole-circuit transients take longer than the 60 s we aimed at, mostly because of the tight tolerances (reltol 1e-5, abstol 1e-15, chgtol 1e-15) that settling needs, and the osc record is long enough for eight settled cycles at the slow corner. signoff/pending lists this. The whole `signoff run` on a clean clone took 27 minutes (spec 24 minutes, faults 3 minutes).

## Files

| Path | Contents |
|---|---|
| cells/ | the leaf cells drawn in xschem, and the gate leaves and starved sources of plavon_ctrl with their symbols |
| spice/ | plavon_core, the top and the estimated wire loads, hand-written |
| benches/ | ngspice testbenches, and benches/review/ for the review runs |
| plavon/ | measurement, post scripts, plots and the review runners |
| signoff/ | the configurations, the locked limits, the pending list and the crossings configuration |
| layout/ | the core layout script for Magic, our own check of LU.b and the wide-metal spacing, and the script that draws the layout picture |
| doc/ | the design review, generated review figures, the generated layout picture and notes on design failures |
| mk/ | the review targets and the netgen comparison of the leaf netlists |
