Model bench trip sweep through a singular matrix
================================================

The CI runs of 9517ab0 and 6726e32 also lost the model bench at ss: its DC sweep of VC1 through the comparator's trip at 1.32 V and 27 C printed "singular matrix" at one point, which the bench counts as a failed run, so model_period had no value there. In that sweep nearly every point reaches its solution only through ngspice's transient start after gmin and source stepping fail, and with the composite resistor one point at 1 mV steps passed through a singular matrix on the way (a copy of the deck at that supply and temperature alone). The same sweep at 2 mV steps went through without it.

The sweep now takes 2 mV steps (plavon/model_bench.py), which also halves its CPU time. The trip is read by interpolating where CMP crosses half the supply, and the comparator switches within a few tenths of a millivolt, so the coarser step moves VB by well under a millivolt. A sweep that relies on the transient start at most points remains fragile, and a slow transient ramp of VC1, as in the core review's trip deck, would be the sturdier form.
