Supply sensitivity from the reset path
======================================

The first supply runs missed the specification's 2 %/V at the fast corner (2.16 %/V at 0 C, 2.09 %/V at 70 C, signoff sim supply, ff, schematic). The reset pulse was 143 ns wide at 1.08 V and 78 ns at 1.32 V, because its gates were starved at IB each and their rising edges slowed as the supply fell. That 65 ns move alone is about 0.5 % of the half period.

The gates of the reset path (S1, the N one-shot, S2 and GRB) now run at 4 IB each and the RST driver at 16 IB. They switch only around a reset, so the average control current hardly moved (27.3 nA at tt). The reset is now 57 ns wide at 1.08 V and 31 ns at 1.32 V, and the fast corner reads 0.45 to 0.88 %/V in the same runs.

A wider reset switch (4 um instead of 2 um) was tried as well and made it worse, because its turn-off charge follows the supply.
