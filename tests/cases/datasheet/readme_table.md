<!-- results table: written by make datasheet -->

Figures from the signoff run of 60b5311, configuration signoff/plavon.toml. Each cell holds the worst value at that corner over the row's conditions.

| Row | Limit | ss, 1.08 V, 0 C | tt, 1.2 V, 27 C | ff, 1.32 V, 70 C | Simulated |
|---|---|---|---|---|---|
| Settled full-swing cycles in 440 us | at least 8 | 10 | 12 | 15 | extracted core |
| Frequency | 21.30 to 44.24 kHz | 27.34 kHz | 32.63 kHz | 39.65 kHz | extracted core |
| Power (the row holds at tt) | at most 250 nW |  | 142.7 nW |  | extracted core |
| Drift, 0 to 70 C against 27 C, 1.2 V | within ±2 % | 1.41 % | 0.88 % | 0.96 % | extracted core |
| Worst drift of 20 mismatch samples, tt | within ±2.5 % |  | 1.09 % (sample 5) |  | extracted core |
| Supply sensitivity, worst of 0, 27 and 70 C | at most 2 %/V | 0.85 %/V | 0.41 %/V | 0.58 %/V | extracted core |
| First settled clock edge after 1.08 V, later of two ramps | at most 1000 us | 15.0 us | 24.8 us | 5.8 us | extracted core |
| READY's CLK edge after BIASOK, both ramps (project row) | exactly 8 | 8 | 8 | 8 | extracted core |
| Reference start-up within 1 % | at most 500 us | 21.0 us | 16.1 us | 18.5 us | extracted core |
| Reference return ratio, DC to 10 MHz | at most 0.8 | 0.44 | 0.44 | 0.46 | extracted core |
| Model period against the transistors | within 2 % | 0.03 % | 0.04 % | 0.12 % | model, fitted to the extracted core |
| Model frequency (project row, at tt) | 21.30 to 44.24 kHz |  | 32.64 kHz |  | model, fitted to the extracted core |
| READY testbench, failed checks and unknown outputs | 0 and 0 |  | 0 and 0 |  | RTL in Icarus |
| Routing violations, worst slack at the slow and fast Liberty corners, 5 % derate | 0, at least 0 ns |  | 0 violations; 0.44 ns slow, 0.18 ns fast |  | routed in OpenROAD |

<!-- end of results table -->
