Supply monitor too slow with a long sense device
================================================

The first monitor compared VDD against the VSG of a thick-oxide PMOS stack 100 um long, gate at VSS, sinking IB/8 at its drain S. A channel that long in moderate inversion spreads least over the corners (VOK 0.84 to 1.03 V falling, ff 70 C to ss 0 C with bcs passives), but in the state "supply good" the stack runs in its linear region, so its whole channel, about 135 fF of gate capacitance, hangs on S. On a drop from 1.2 to 0.7 V in 10 us, S followed VDD down for 3.5 us after VDD crossed the falling VOK, and BIASOK fell 3.8 to 4.8 us after it (signoff sim, the bias unit alone, a working deck that is not kept). A diode-and-mirror version of the same long devices, which keeps the gate drive while VDD falls, was slower still (7 to 18 us), since its mirror's long channel answers a change of gate drive within its own transit time.

The sense stack is now 5 x 4 um long with its gates on VGT, a PTAT level of n VT ln 1800 from a pair of thin-oxide NMOS devices, which lifts the threshold that the shorter stack loses and offsets part of its fall with temperature. The comparator that follows S has a PMOS input referenced to VDD, so BIASOK falls while VDD is still dropping rather than after it.
