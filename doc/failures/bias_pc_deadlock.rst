Bias start-up released on PB alone
==================================

In the first cut the start-up branch was switched off by a plain mirror copy on PB (MP4 into SG). At power-up PB fell before the cascode gate PC had settled, so SG rose and the start-up device let go while PC still sat near 1.05 V. The cascodes MC1 and MC2 were then off, PB ran down to 0 V and the bias unit drew about 1.3 uA at tt, 1.2 V, 27 C in a whole-circuit run with a 5 us supply ramp (schematic).

The copy MP4 now has its own cascode MC4 with its gate on PC, so SG rises only once both PB and PC carry the loop's current. The reference settles in about 15 us after the ramp in the same run.
