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

The figures below come from the schematic with junction areas and the estimated wire loads of spice/plavon_wires.spice. The core layout, the model and the READY logic are not built yet, and signoff/pending lists them with every row and review case that is not met yet.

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

The figures come from one `signoff run signoff/plavon.toml` on a clean clone (benches osc, drift, supply and bias), on the schematic. The startup row now times the first rising CLK edge after which every half-period stays within 10 % of the settled one, for a 10 us and a 1 ms supply ramp, and its figures come from `signoff sim signoff/plavon.toml startup --corner C --samples 0` at each corner on the schematic (10 us ramp 31.2, 24.0 and 16.0 us, 1 ms ramp 25.1, 13.5 and 23.7 us at ss, tt and ff). The drift row asks for the extracted core, and the core is not drawn yet, so its figures are schematic figures. The two stretch rows read 0.66 % drift (missed, at most 0.5 %) and 0.25 %/V at tt (met, at most 0.5 %/V). At tt the bias unit draws 60.2 nA, the core 17.7 nA and the control 26.9 nA (osc). The drift with the leakage path held off is 1.88 %, 1.67 % and 3.65 % at tt, ss and ff (`make review-leakoff`, schematic), so LCBC takes back about two thirds of it. With the leakage device's current scaled by 0.5 and by 2 the drift reads 0.90 and 0.55 % at tt, 1.25 and 0.79 % at ss and 1.72 and 0.24 % at ff (`make review-leak`, schematic). Supply dips to 0.5 V and 0.3 V for 200 us and both supply ramps restart the clock at ss and ff with EN tied high (`make review-restart`, schematic). At the crossings every row is met except the supply row at ss with bcs passives and 0 C, which reads 2.36 %/V (`make crossings`, schematic).

## Use

Two commands do all the set-up on a fresh machine:

    make sim      # the whole circuit at typical: prints frequency and power, writes doc/osc_tt.png
    .ci/run       # installs what is missing, builds every netlist and runs the tests

`make test` is the test command: pytest, then `signoff run signoff/plavon.toml` whole, then the pending list. The Makefile makes a Python venv in .venv on first use. The review runs of the design review are `make review-core`, `make review-enable`, `make review-leakoff`, `make review-leak` (drift with the leakage device's current scaled by 0.5 and 2) and `make review-restart` (supply dips and ramps with EN tied high), and their results are in doc/review/ (doc/design_review.rst has the summary). `make crossings` runs the osc, drift, supply, startup and bias benches at the crossings of signoff/crossings.toml, which CI does not run, and writes doc/review/crossings.rst.

![CLK and VC1 at typical](doc/osc_tt.png)

## Tools

ngspice 45 with the kit's OSDI models, xschem, Python 3.11 with the packages of requirements.txt (installed into .venv by the Makefile), the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the layout, model and READY logic exist the verdict is SIGNOFF OPEN at best, with the open items printed from signoff/pending.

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
| cells/ | device tables (devices.py), the generator that types them out as xschem schematics, and the schematics |
| spice/ | plavon_core, the top and the estimated wire loads, hand-written |
| benches/ | ngspice testbenches, and benches/review/ for the review runs |
| plavon/ | measurement, post scripts, plots and the review runners |
| signoff/ | the configuration, the locked limits, the pending list and the crossings configuration |
| doc/ | the design review, generated review figures and notes on design failures |
