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

Every figure below comes from the schematic with junction areas and the estimated wire loads of spice/plavon_wires.spice, from the run named beside it. The core layout, the model and the READY logic are not built yet, and signoff/pending lists them with every row that is not met yet.

| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C | Run |
|---|---|---|---|---|---|
| Settled full-swing cycles | at least 8 | 9 | 11 | 14 | `signoff sim signoff/plavon.toml osc` |
| Frequency | 21.30 to 44.24 kHz | 27.44 kHz | 32.91 kHz | 40.05 kHz | osc |
| Power | at most 250 nW at tt | 100.1 nW | 126.6 nW | 178.4 nW | osc |
| Drift, 0 to 70 C at 1.2 V | within ±2 % | 1.25 % | 0.75 % | 1.35 % | drift |
| Supply sensitivity | at most 2 %/V | | 1.65 %/V | | supply |
| First clock edge after 1.08 V | at most 1000 us | | | | startup |
| Reference start-up | at most 500 us | | | | bias |
| Reference return ratio | at most 0.8 | | | | bias |

At tt the bias unit draws 60.2 nA, the core 17.9 nA and the control 27.3 nA (osc).

## Use

Two commands do all the set-up on a fresh machine:

    make sim      # the whole circuit at typical: prints frequency and power, writes doc/osc_tt.png
    .ci/run       # installs what is missing, builds every netlist and runs the tests

`make test` is the test command: pytest, then `signoff run signoff/plavon.toml` whole, then the pending list. The Makefile makes a Python venv in .venv on first use. The review runs of the design review are `make review-core`, `make review-enable` and `make review-leakoff`, and their results are in doc/review/ (doc/design_review.rst has the summary).

![CLK and VC1 at typical](doc/osc_tt.png)

## Tools

ngspice 45 with the kit's OSDI models, xschem, Python 3.11 with the packages of requirements.txt (installed into .venv by the Makefile), the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the layout, model and READY logic exist the verdict is SIGNOFF OPEN at best, with the open items printed from signoff/pending.

## Bench CPU times

| Bench | Transients | CPU time of one run |
|---|---|---|
| osc | one of 400 us | |
| drift | four of 250 us | |
| supply | three of 250 us | |
| startup | one of 150 us | |
| bias | one transient and two AC runs | |

## Files

| Path | Contents |
|---|---|
| cells/ | device tables (devices.py), the generator that types them out as xschem schematics, and the schematics |
| spice/ | plavon_core, the top and the estimated wire loads, hand-written |
| benches/ | ngspice testbenches, and benches/review/ for the review runs |
| plavon/ | measurement, post scripts, plots and the review runners |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, generated review figures and notes on design failures |
