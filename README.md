# Plavon

Plavon is an untrimmed 32.768 kHz relaxation-oscillator timebase in IHP SG13G2 for a 1.08 to 1.32 V supply. It replaces the watch crystal in the always-on wake-up domain of a sensor-node chip, with a drift within ±2 % from 0 to 70 C at under 250 nW, and it needs no reference, bias current or trim from outside.

A self-biased reference sets a current IB = VB/R through a resistor of rppd with a small rhigh part in series, whose negative coefficient takes out most of the period's rise with temperature. Mirrored copies of IB charge the timing capacitor C1, and a common-gate comparator trips when C1 reaches VB. The control logic then resets C1, shares the charge of C2 onto it and toggles a flip-flop, so CLK runs at half the ramp rate with a 50 % duty cycle. The technique that sets Plavon apart is leakage-current-based compensation (LCBC). A gate-grounded NMOS charges C2 with its leakage current, and the start voltage that C2 leaves on C1 shortens the ramp more as temperature rises, which takes back what the resistor leaves of the rising period at the hot end. plavon_bias tells the control through IBOK when its current is up, and until then the flip-flop stays cleared and the reset held, so the first CLK edge follows a full ramp. A supply monitor in plavon_bias gates IBOK into BIASOK, which is high only while the supply also stands above the monitor's threshold VOK. READY rises on the eighth rising CLK edge after EN and BIASOK are both high.

```
            +------------------------------ plavon -------------------------------+
            |                                                                     |
 EN ------->| plavon_ctrl ---RUN----------> plavon_bias ---PB, PC----> plavon_core |
            |  one-shots    <--IBOK--------  lv/hv pair  ---VG---+--->  timing, C1 |
            |  toggle FF    <--VG--------    R, monitor  --------+      cmp        |
            |  buffer       ---RST, SW---------------------------------> lcbc, C2  |
            |               <--CMP-----------------------------------------        |
            |      |                         |                                    |
            |      +--CLK--+   +--BIASOK-----+                                    |
            |              v   v                                                  |
 EN ------->|           plavon_ready (kit standard cells) ----------------------------> READY
            +------+--------------------------------------------------------------+
                   +--> CLK
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, the always-on domain's supply |
| VSS | supply | Ground and substrate |
| EN | input | High runs the oscillator. Low stops CLK low once a high phase under way has ended |
| CLK | output | 32.768 kHz nominal, 50 % duty cycle, full swing. Never gated |
| READY | output | High from the eighth rising CLK edge after EN is high, the bias is up and the supply stands above the monitor's rising VOK. Low at once when EN falls or the bias drops, and within 5 us when the supply falls below the falling VOK (datasheet, integration notes) |

READY tells that the clock can be trusted. The supply monitor holds it low until the supply has passed the rising VOK, and pulls it low when the supply falls below the falling VOK, which lies above the supply at which the period has moved 1 % from its value at 1.08 V. Every period after READY's rise lies within 1 % of the settled one on a 10 us and a 1 ms supply ramp (ready_period row). CLK is never gated and runs on below VOK while READY is low. The results table and the datasheet's integration notes give the figures.

## Results

The figures come from `signoff run signoff/plavon.toml` in `.ci/run` on a clean clone. plavon_core is extracted from its layout by Magic (the devices and their capacitance, `parasitics = "c"`), and plavon_bias, plavon_ctrl and the READY gates are simulated from their netlists with the estimated wire loads between the units (spice/plavon_wires.spice). The model rows compare the real-number model in Icarus with the same transistors, the READY testbench runs in Icarus and the routing in OpenROAD. `make datasheet` writes this table and the datasheet's from the same values file, doc/results.csv, and the datasheet's table adds the stretch rows and the rows of the other two configurations.

<!-- results table: written by make datasheet -->

Figures from the signoff run of a6e4360, configuration signoff/plavon.toml. Each cell holds the worst value at that corner over the row's conditions.

| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C | Simulated |
|---|---|---|---|---|---|
| Settled full-swing cycles in 480 us | at least 8 | 10 | 13 | 17 | extracted core |
| Frequency | 21.30 to 44.24 kHz | 26.49 kHz | 32.40 kHz | 40.54 kHz | extracted core |
| Power (the row holds at tt) | at most 250 nW |  | 147.0 nW |  | extracted core |
| Drift, 0 to 70 C against 27 C, 1.2 V | within ±2 % | 0.40 % | 0.27 % | 0.19 % | extracted core |
| Worst drift of 20 mismatch samples, tt | within ±2.5 % |  | 0.72 % (sample 8) |  | extracted core |
| Supply sensitivity, worst of 0, 27 and 70 C | at most 2 %/V | 0.86 %/V | 0.41 %/V | 0.55 %/V | extracted core |
| First settled clock edge after 1.08 V, later of two ramps | at most 1000 us | 25.2 us | 29.5 us | 21.2 us | extracted core |
| READY's CLK edge after BIASOK, both ramps (project row) | exactly 8 | 8 | 8 | 8 | extracted core |
| CLK period after READY's rise against the settled period, both ramps | within 1 % | 0.003 % | 0.039 % | 0.158 % | extracted core |
| Falling VOK above the supply where the period moves 1 % | at least 20 mV | 78 mV | 175 mV | 100 mV | extracted core |
| VOK hysteresis on 1.5 mV/us supply ramps, decision delay included; BIASOK low after a 1.1 to 0.7 V drop in 5 us | at least 20 mV; at most 5 us | 62 mV; 3.51 us | 61 mV; 2.55 us | 57 mV; 2.26 us | extracted core |
| Supply monitor current | at most 5 nA | 3.84 nA | 3.95 nA | 4.40 nA | extracted core |
| Reference start-up within 1 % | at most 500 us | 16.5 us | 22.2 us | 24.0 us | extracted core |
| Reference return ratio, DC to 10 MHz | at most 0.8 | 0.36 | 0.36 | 0.37 | extracted core |
| Model period against the transistors | within 2 % | 0.03 % | 0.04 % | 0.02 % | model, fitted to the extracted core |
| Model frequency (project row, at tt) | 21.30 to 44.24 kHz |  | 32.41 kHz |  | model, fitted to the extracted core |
| READY testbench, failed checks and unknown outputs | 0 and 0 |  | 0 and 0 |  | RTL in Icarus |
| Routing violations, worst slack at the slow and fast Liberty corners, 5 % derate | 0, at least 0 ns |  | 0 violations; 0.44 ns slow, 0.18 ns fast |  | routed in OpenROAD |

<!-- end of results table -->

The verdict of each run named here, the planted faults that it caught and the review runs outside CI are in [doc/verification.md](doc/verification.md). signoff/pending, which CI prints after the verdicts, lists what is still open outside signoff's checks.

![plavon_core layout, drawn by make layout in the signoff run named above and copied by make datasheet](doc/plavon_core_layout.png)

plavon_core, the comparator, timing core and LCBC, is drawn (143 by 78 µm). plavon_bias and plavon_ctrl are not drawn yet, and no layout or abstract of the whole IP exists.

## Use

Two commands do all the set-up on a fresh machine:

    make sim      # the whole circuit at typical: prints frequency and power, writes build/sim/osc_tt.png
    .ci/run       # installs what is missing, builds every netlist and runs the tests

`.ci/run` ends in `make test`, the test command: pytest, then `signoff run` on signoff/plavon.toml, signoff/plavon_core.toml and signoff/crossing_rows.toml side by side (each report printed whole as its run ends), then the pending list. `make datasheet RUN_ROOT=DIR` then writes the results tables, the datasheet's curves and the README's CLK plot, and copies the layout picture, from a checkout DIR in which `make test` has run. `make sim` and `.ci/run` write only under build/.

![CLK and VC1 at typical, osc bench of the signoff run named above, written by make datasheet](doc/osc_tt.png)

## Tools

- ngspice 45 with the kit's OSDI models
- xschem, Magic with the kit's device generators, Netgen and KLayout (the binary for the layout picture, its Python module for our own rule check)
- Icarus Verilog for the model and the READY testbench
- Yosys and OpenROAD-flow-scripts for the READY logic, found through FLOW_HOME (/opt/orfs/flow on this machine)
- Python 3.11 with the packages of requirements.txt, installed into .venv by the Makefile
- the IHP SG13G2 kit under PDK_ROOT
- `signoff`, the project's sign-off

Only a last line of SIGNOFF PASS from `signoff run` is signed off. A run in which every failed check is listed in signoff/pending ends SIGNOFF OPEN, and any other failure ends it SIGNOFF FAIL.

## Documents

| Document | Contents |
|---|---|
| [doc/datasheet.md](doc/datasheet.md) | Operating conditions, the full results table, curves, jitter, the port from the original design and the integration notes |
| [doc/design_review.rst](doc/design_review.rst) | Findings of the design review and what covers each |
| [doc/implementation.md](doc/implementation.md) | Core layout, real-number model, READY logic flow and the files of the project |
| [doc/verification.md](doc/verification.md) | Signoff configurations, planted faults, review runs and how the results tables are written |
| [doc/cpu_time.md](doc/cpu_time.md) | CPU time of each bench before and after the cuts, and each row figure before and after |
| [doc/tolerance_study.rst](doc/tolerance_study.rst) | The simulator options that every bench runs with, and the looser sets that failed |
| [doc/development.md](doc/development.md) | How the design and CI time got where they are, with the attempts that did not work |
| doc/failures/ | Notes on design failures met on the way |
| doc/review/ | Records of the review runs |
