# Plavon datasheet

Plavon is an untrimmed 32.768 kHz relaxation-oscillator timebase in IHP SG13G2 for a 1.08 to 1.32 V supply. It replaces the watch crystal in the always-on wake-up domain of a sensor-node chip. Its drift stays within ±2 % from 0 to 70 C at every process corner, and it draws about 147 nW at 1.2 V and 27 C with its READY logic and supply monitor (power row, extracted core, signoff run of a6e4360). No trim is applied to any figure on this page.

A self-biased reference sets a current IB = VB/R through a resistor of rppd with a small rhigh part in series, where VB is the gate-voltage difference of a thin-oxide and a thick-oxide NMOS. Mirrored copies of IB charge the timing capacitor C1, and a common-gate comparator trips when C1 reaches VB. The control then resets C1, shares the charge of C2 onto it and toggles a flip-flop, so CLK runs at half the ramp rate with a 50 % duty cycle. The technique that sets Plavon apart is leakage-current-based compensation (LCBC). A gate-grounded NMOS charges C2 with its leakage current, and the start voltage that C2 leaves on C1 shortens each ramp by an amount that rises steeply with temperature. The resistor's negative coefficient takes out most of the period's rise with temperature, and LCBC what remains at the hot end. READY tells the always-on domain when the clock has settled.

## Block diagram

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

| Block | What it holds |
|---|---|
| plavon_bias | Reference loop with the sg13_lv_nmos and sg13_hv_nmos pair, the rppd and rhigh resistor, cascoded PMOS mirrors, start-up and IBOK (the bias current is up), and the supply monitor (plavon_monitor), which gates IBOK into BIASOK |
| plavon_core | Common-gate comparator and inverter, C1 (six cap_cmim units) with its reset switch, and LCBC: the leakage device, its cutoff cascode, C2 (two units) and the pass switch. Drawn in Magic as one layout |
| plavon_ctrl | Schmitt stage, reset and share one-shots, toggle flip-flop and output buffer, all as transistors |
| plavon_ready | READY counter, synthesised to kit standard cells by the stock OpenROAD flow |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, the always-on domain's supply |
| VSS | supply | Ground and substrate |
| EN | input | High runs the oscillator. Low stops CLK low once a high phase under way has ended |
| CLK | output | 32.768 kHz nominal, 50 % duty cycle, full swing. Never gated |
| READY | output | High from the eighth rising CLK edge after EN is high, the bias is up and the supply stands above the monitor's rising VOK. Low at once when EN falls or the bias drops, and within 5 us when the supply falls below the falling VOK (integration notes) |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| CLK load (as simulated) | | one sg13g2_inv_1 input and 20 fF | | |
| Supply ramp (as simulated) | 10 | | 1000 | us |

Every result below was simulated with CLK driving one sg13g2_inv_1 input and 20 fF of wiring, and the supply brought up through 10 ohm onto 100 pF of decoupling. The three corners are ss at 1.08 V and 0 C with worst-case passives (ss_1p08V_0C), tt at 1.2 V and 27 C, and ff at 1.32 V and 70 C with best-case passives (ff_1p32V_70C).

## Results

The table is written by `make datasheet` through the values file doc/results.csv, which also gives the README's table. Transistor rows simulate the whole circuit with plavon_core extracted from its layout by Magic (devices and their capacitance) and plavon_bias, plavon_ctrl and the READY gates from their netlists with estimated wire loads between the units. The Configuration column names the signoff configuration of the row: plavon holds the specification's rows, plavon_core the drawn core alone, and crossing_rows the crossing that failed on the first circuit (ss transistors with bcs passives, 0 C, shown under ss_1p08V_0C). The drift row's limit is ±2 %, printed here as the largest deviation from 27 C.

<!-- results table: written by make datasheet -->

Figures from the signoff run of a6e4360 (signoff/plavon.toml, signoff/plavon_core.toml, signoff/crossing_rows.toml). Each cell holds the worst value at that corner over the row's conditions (temperatures, supplies, ramps or mismatch samples).

| Row | Limit | Unit | ss_1p08V_0C | tt | ff_1p32V_70C | Simulated | Configuration |
|---|---|---|---|---|---|---|---|
| ready_cycle | at least 8, at most 8 | cycles | 8 | 8 | 8 | extracted core | plavon |
| ready_period | at most 1 | % | 0.002597 | 0.03882 | 0.1579 | extracted core | plavon |
| vok_margin | at least 20 | mV | 77.83 | 174.9 | 99.61 | extracted core | plavon |
| vok_hysteresis (on 1.5 mV/us supply ramps, decision delay included) | at least 20 | mV | 62.29 | 61.01 | 57.09 | extracted core | plavon |
| vok_delay | at most 5 | us | 3.511 | 2.548 | 2.258 | extracted core | plavon |
| monitor_current | at most 5 | nA | 3.837 | 3.953 | 4.402 | extracted core | plavon |
| model_frequency | at least 21.2992, at most 44.2368 | kHz |  | 32.41 |  | model, fitted to the extracted core | plavon |
| startup | at most 1000 | us | 25.21 | 29.51 | 21.16 | extracted core | plavon |
| model_period | at most 2 | % | 0.03246 | 0.03919 | 0.01748 | model, fitted to the extracted core | plavon |
| drift_mismatch | at most 2.5 | % |  | 0.7152 |  | extracted core | plavon |
| drift | at most 2 | % | 0.3985 | 0.2726 | 0.189 | extracted core | plavon |
| drift_typ_stretch (stretch) | at most 0.5 | % |  | 0.2726 |  | extracted core | plavon |
| supply | at most 2 | %/V | 0.8579 | 0.4073 | 0.5488 | extracted core | plavon |
| supply_typ_stretch (stretch) | at most 0.5 | %/V |  | 0.2127 |  | extracted core | plavon |
| function_typ | at least 8 | cycles |  | 13 |  | extracted core | plavon |
| function | at least 8 | cycles | 10 | 13 | 17 | extracted core | plavon |
| frequency | at least 21.2992, at most 44.2368 | kHz | 26.49 | 32.4 | 40.54 | extracted core | plavon |
| power | at most 250 | nW |  | 147 |  | extracted core | plavon |
| bias_startup | at most 500 | us | 16.54 | 22.21 | 23.96 | extracted core | plavon |
| bias_loop_gain | at most 0.8 |  | 0.3599 | 0.363 | 0.3676 | extracted core | plavon |
| logic_failures | at most 0 |  |  | 0 |  | RTL in Icarus | plavon |
| logic_unknown_outputs | at most 0 |  |  | 0 |  | RTL in Icarus | plavon |
| flow_violations | at most 0 |  |  | 0 |  | routed in OpenROAD | plavon |
| flow_slack_slow | at least 0 | ns |  | 0.4392 |  | routed in OpenROAD | plavon |
| flow_slack_fast | at least 0 | ns |  | 0.1833 |  | routed in OpenROAD | plavon |
| frequency | at least 21.2992, at most 44.2368 | kHz | 26.49 | 32.4 | 40.55 | extracted core | plavon_core |
| supply_ss_bcs | at most 2 | %/V | 1.036 |  |  | extracted core | crossing_rows |
| vok_rise | at most 1.06 | V | 0.9995 |  |  | extracted core | crossing_rows |
| vok_margin_bcs | at least 20 | mV | 78.92 |  |  | extracted core | crossing_rows |

<!-- end of results table -->

## Curves

The model curves come from `make sweeps`, which runs the real-number model in Icarus on the parameter files in model/ (written by the model bench from the extracted core at each corner). The points are transistor runs, named in each plot.

Frequency against temperature at 1.2 V, with the leakage path on and held off. The right panel shows the change from 27 C, and the grey band is the drift row's ±2 %. The held-off points come from `make review-leakoff` on the schematic, whose absolute frequency runs about 8 % above the extracted core, so they are shown only as a change from 27 C.

![Frequency against temperature](datasheet_temperature.png)

Frequency against supply at 0, 27 and 70 C, as a change from 1.2 V. The points are the supply testbench at 1.08, 1.2 and 1.32 V.

![Frequency against supply](datasheet_supply.png)

Start-up with EN tied high and a 10 us supply ramp, at tt. READY rises on the eighth rising CLK edge after BIASOK.

![Start-up](datasheet_startup.png)

Drift of the 20 fixed-seed mismatch samples at tt, 1.2 V, with the worst sample marked. The grey band is the mismatch row's ±2.5 %.

![Mismatch drift](datasheet_mismatch.png)

Drift with the leakage device's current scaled by 0.5 and 2. The points are `make review-leak` on the schematic, which scales the kit device's own multiplier in a copy of the netlist. The model scales instead the whole leakage charge that C2 hands to C1, which as measured takes in every current into C2, the off-currents of its switches included, so the two need not agree where those currents count (we did not separate them).

![Leakage sensitivity](datasheet_leakage.png)

Layout of plavon_core, 143 by 78 um, from `make layout`.

![plavon_core layout](plavon_core_layout.png)

## Period jitter

The rms period jitter is about 36 ns, or 1200 ppm of the period: 35.5 ns at tt, 37.8 ns at ss_1p08V_0C and 36.8 ns at ff_1p32V_70C (`make review-jitter`, schematic). These are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. Each ramp adds three independent timing errors, each a noise voltage at VC1 over the ramp's slope near the trip (about 17 V/ms): the comparator's input noise at its trip (8.6 to 9.3 ns), the charge that the noise of the ramp current puts on C1 over one ramp (23 to 25 ns, the largest term), and the kT/C sample of the reset switch (3.8 to 4.2 ns). A period holds two ramps. If the comparator's band is taken as 1/(2 TCMP) instead of its small-signal response, the period jitter reads 46 to 51 ns. The same run checks first that the kit's rppd resistor and its MOS devices make noise in ngspice, against 4kT/R and 2qI. The jitter that C2's share leaves on C1, flicker noise below 1 Hz and the extracted core were not estimated, and the review document "Period jitter estimate" has the details.

## Port note

Plavon ports the LCBC technique of "1.81 kHz Relaxation Oscillator With Forward Bias Comparator and Leakage Current Compensation Based Techniques", a 0.8 V, 1.81 kHz design in 180 nm CMOS. The changes and their reasons follow.

**Supply.** The original runs from 0.8 V on 1.8 V devices. The always-on domain here is 1.2 V ±10 %, which is the core supply of SG13G2's sg13_lv devices, so Plavon runs from 1.08 to 1.32 V. The extra headroom pays for cascodes on every mirror and on the reference's lv device, which hold the supply sensitivity to 0.85 %/V at worst over the three corners. Drain-induced barrier lowering of the short thin-oxide devices would otherwise move VB against the comparator's trip with VDD.

**Oxide pair.** The original's reference pairs a nominal 1.8 V NMOS with a thick-oxide NMOS (Section II-B). Plavon pairs sg13_lv_nmos (thin, 1.2 V) with sg13_hv_nmos (thick, 3.3 V). VB comes out at 229 mV at tt and 27 C and falls by 0.53 mV/K, from the trip runs of the model bench at tt (signoff run of a6e4360, extracted core).

**Resistor type.** The original combines an unsalicided p-type poly resistor with a negative temperature coefficient and a salicided n-type poly resistor with a positive one, for a low-TC composite (Section II-B). The kit offers rppd (+170 ppm/K) and rhigh (-2300 ppm/K), and R is 175 rppd strips of 0.5 by 96 um in series with 4 rhigh strips of the same size, about 12.7 % of R in rhigh at 27 C. That gives R a coefficient of about -140 ppm/K, which takes out about three quarters of the period's rise with temperature at tt and leaves the rest to LCBC at the hot end. It does not null the whole slope, because the corner files move rhigh by 25 % and rppd by 10 %, and the ratio of the two spreads by about 27 % at 3 sigma. A resistor that nulled the slope at tt would leave up to 0.37 % of drift over 27 to 70 C at the ratio's extremes with no LCBC to take it back. The two resistor-ratio crossings of `make crossings` set rhigh's sheet resistance 27 % above and below its typical ratio to rppd's.

**Leakage sizing and its sensitivity.** The leakage device is an sg13_lv_nmos of W 1 um and L 50 um with its gate at VSS, behind a cutoff cascode. A long device spreads least in threshold over process. With the resistor taking the linear part, LCBC only cancels what remains at the hot end, and it is largest against the ramp current with ff transistors and wcs passives. The device was sized so that this crossing and ss with bcs passives, which pull the opposite ways, both stay inside 1 %. The model bench reads a leakage charge of 0.40 fC per ramp at tt and 27 C, rising by about 3 % per kelvin (signoff run of a6e4360, extracted core). With the path held off the drift is 0.34, 0.21 and 0.46 % at tt, ss and ff (`make review-leakoff`, schematic). With the leakage current scaled by 0.5 and 2, the drift stays between 0.04 and 1.12 % at the three corners, and between 0.71 and 1.94 % at ff with wcs passives (`make review-leak`, schematic). The schematic falls about 65 ppm/K less with temperature than the extracted core, for which the resistor is sized, so both runs read the hot end about 0.45 points higher than the extracted core would.

**Frequency.** 32.768 kHz is 18 times the original's frequency. C1 is six MIM units of 10.5 by 10.5 um, and each of the period's two ramp cycles takes about 15.4 us of the 30.9 us period at tt (model bench and osc bench, signoff run of a6e4360, extracted core). The comparator delay is about 1.1 us at tt (model bench, same run), a larger part of the ramp than at 1.81 kHz, so LCBC has more to cancel. The original's forward-bias comparator is not ported, and the comparator is a plain common-gate stage with an inverter. The extracted core carries about 6 fF between C1's plates beside each MIM unit. Extracted alone, a unit gets 0.73 fF of it, the fringe from TopMetal1's edge to the Metal5 rim outside the MIM, and the rest comes from the wiring around the units. All of it is real on silicon, so every row is judged on the extraction as it stands. Without the units' own share the clock at tt would run at 32.52 kHz instead of 32.40 kHz (`make review-mim`, extracted core).

## Integration notes

**Enable.** With EN high, the first settled CLK edge follows the supply reaching 1.08 V by 7.8 to 29.5 us (startup row, both ramps, extracted core, signoff run of a6e4360). When EN falls during a high phase, CLK completes that phase and then stays low, and the bias turns off only after CLK has fallen. When EN rises again, the clock restarts from a discharged C1. While stopped the oscillator still draws 11.1 to 11.4 nA at tt, the off-leakage of its lv devices and of the READY gates (`make review-enable`, schematic).

**READY.** READY rises on the eighth rising CLK edge after EN and BIASOK are both high, eight periods (about 245 us at tt) after the clock starts, once C2's charge has settled and the period is final. It falls at once, without a CLK edge, when EN or BIASOK falls, and it is low from power-up whatever its registers hold. CLK is never gated, so logic that needs a settled clock should wait for READY.

BIASOK is high while the bias current is up and the supply stands above the supply monitor's VOK. The monitor's falling VOK lies at least 20 mV above the supply at which the period has moved 1 % from its value at 1.08 V, its rising VOK at most at 1.06 V, with at least 20 mV between its rising and falling VOK as read on 1.5 mV/us supply ramps, which includes the monitor's decision delay, so the static thresholds lie closer, and BIASOK falls within 5 us of VDD passing below the falling VOK (the vok rows in the results table, monitor bench). So READY guarantees a valid clock: on both start-up ramps every CLK period from READY's rise on lies within 1 % of the settled period (ready_period row), and on a supply that sags below the falling VOK READY falls while CLK runs on. The monitor draws at most 5 nA (monitor_current row).

Below about 0.7 V the monitor slows, since its devices run out of gate drive. In the restart review (`make review-restart`, schematic, 200 us dips from 1.08 V at ss, 0 C and from 1.32 V at ff, 70 C), READY fell 7.8 us (ff) and 69.7 us (ss) after the supply began to drop to 0.5 V. In a dip to 0.3 V no gate conducts, so READY follows the supply down and falls only on its way back up, by 0.84 V at ss. In every case READY was low when the supply came back to 1.08 V, and it rose again only with the clock within 1 % of its settled period. An always-on domain that acts on READY at a supply below about 0.9 V should treat its level as undefined, as for any logic level on that supply.

**CLK load.** The figures on this page are for one kit inverter input and 20 fF of wiring. A heavier load slows the buffer's edges and adds C·VDD²·f of power (about 1 nW for 20 fF at 1.2 V). The frequency was not characterised against the load.

**What the always-on domain provides.** A supply of 1.08 to 1.32 V with local decoupling (100 pF in every simulation) and EN as a static level (high to run). EN may be tied high: READY waits for the supply and the clock by itself. Plavon needs no reference, bias current or trim from outside.
