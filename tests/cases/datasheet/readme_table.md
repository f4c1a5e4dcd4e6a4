<!-- results table: written by make datasheet -->

Figures from the signoff run of 55dc4a2, configuration signoff/plavon.toml. Each cell holds the worst value at that corner over the row's conditions.

| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C | Simulated |
|---|---|---|---|---|---|
| Settled full-swing cycles in 480 us | at least 8 | 10 | 12 | 15 | extracted core |
| Frequency | 21.30 to 44.24 kHz | 27.33 kHz | 32.61 kHz | 39.61 kHz | extracted core |
| Power (the row holds at tt) | at most 250 nW |  | 147.3 nW |  | extracted core |
| Drift, 0 to 70 C against 27 C, 1.2 V | within ±2 % | 1.42 % | 0.88 % | 0.97 % | extracted core |
| Worst drift of 20 mismatch samples, tt | within ±2.5 % |  | 1.09 % (sample 18) |  | extracted core |
| Supply sensitivity, worst of 0, 27 and 70 C | at most 2 %/V | 0.84 %/V | 0.39 %/V | 0.54 %/V | extracted core |
| First settled clock edge after 1.08 V, later of two ramps | at most 1000 us | 16.8 us | 25.1 us | 11.5 us | extracted core |
| READY's CLK edge after BIASOK, both ramps (project row) | exactly 8 | 8 | 8 | 8 | extracted core |
| CLK period after READY's rise against the settled period, both ramps | within 1 % | 0.004 % | 0.061 % | 0.148 % | extracted core |
| Falling VOK above the supply where the period moves 1 % | at least 20 mV | 79 mV | 170 mV | 108 mV | extracted core |
| VOK hysteresis on 1.5 mV/us supply ramps, decision delay included; BIASOK low after a 1.1 to 0.7 V drop in 5 us | at least 20 mV; at most 5 us | 64 mV; 3.49 us | 60 mV; 2.54 us | 60 mV; 2.48 us | extracted core |
| Supply monitor current | at most 5 nA | 3.96 nA | 3.94 nA | 4.19 nA | extracted core |
| Reference start-up within 1 % | at most 500 us | 15.7 us | 20.7 us | 21.3 us | extracted core |
| Reference return ratio, DC to 10 MHz | at most 0.8 | 0.39 | 0.39 | 0.41 | extracted core |
| Model period against the transistors | within 2 % | 0.03 % | 0.05 % | 0.07 % | model, fitted to the extracted core |
| Model frequency (project row, at tt) | 21.30 to 44.24 kHz |  | 32.63 kHz |  | model, fitted to the extracted core |
| READY testbench, failed checks and unknown outputs | 0 and 0 |  | 0 and 0 |  | RTL in Icarus |
| Routing violations, worst slack at the slow and fast Liberty corners, 5 % derate | 0, at least 0 ns |  | 0 violations; 0.44 ns slow, 0.18 ns fast |  | routed in OpenROAD |

<!-- end of results table -->
