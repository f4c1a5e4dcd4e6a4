<!-- results table: written by make datasheet -->

Figures from the signoff run of abc1234 (signoff/plavon.toml, signoff/crossing_rows.toml). Each cell holds the worst value at that corner over the row's conditions (temperatures, supplies, ramps or mismatch samples).

| Row | Limit | Unit | ss_1p08V_0C | tt | ff_1p32V_70C | Simulated | Configuration |
|---|---|---|---|---|---|---|---|
| model_frequency | at least 21.2992, at most 44.2368 | kHz |  | 32.64 |  | model, fitted to the extracted core | plavon |
| frequency | at least 21.2992, at most 44.2368 | kHz | 27.34 | 32.63 | 39.65 | extracted core | plavon |
| drift_mismatch | at most 2.5 | % |  | 1.094 |  | extracted core | plavon |
| supply_typ_stretch (stretch) | at most 0.5 | %/V |  | 0.2542 |  | extracted core | plavon |
| supply_ss_bcs | at most 2 | %/V | 1.004 |  |  | schematic | crossing_rows |

<!-- end of results table -->
