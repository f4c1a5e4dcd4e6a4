BIASOK high during a fast supply ramp
=====================================

In the osc bench at ss, 1.08 V, 0 C, BIASOK rose at 2.5 us, halfway up the 5 us supply ramp, while VG was still at 0.05 V. The sense node SG has only a few nA on either side, so the ramp coupled it up. The control block was released with its starved gates unbiased, its nodes sat at mid-rail and the run stopped with "timestep too small" at 5.6 us (signoff sim osc, extracted core).

A 4/4 um thick-oxide MOS capacitor on SG holds it low through the ramp. BIASOK now rises at 5.2 us, once VG is up.
