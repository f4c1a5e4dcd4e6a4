Osc record one period short at the slowest crossing
===================================================

With the composite resistor and the smaller leakage device, ss at 1.08 V and 70 C with wcs passives ran at 26.45 kHz instead of 26.69 kHz (``make crossings``, extracted core). Its first CLK edge comes 25.6 us after power-up, after a full first ramp, and the eleventh period would have ended at 441.5 us, just past the 440 us record. The second period was also 0.039 % off the settled one, against 0.012 % before, so the settling test dropped it as well, and the osc bench counted 8 settled cycles, the function row's minimum, where the record of 1298ebe had held 10 (its last edge fell at 437.2 us).

The osc record now runs 480 us, which adds about 9 % to the osc bench's CPU time and holds 12 periods at that crossing.
