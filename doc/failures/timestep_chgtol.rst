Time step collapse near the comparator trip
===========================================

With reltol 1e-5, abstol 1e-15 and gear integration, some whole-circuit runs stopped with "Timestep too small" and "trouble with node vdd". The step fell from 200 ns to the floor within a few points while the common-gate drain of the comparator rose towards the trip, with no fast edge anywhere. Which runs failed changed with tmax, the supply resistance or a mismatch draw, so the failure was a convergence accident rather than a circuit fault. In the first drift run with 20 mismatch samples at tt, 7 of 20 samples stopped this way (signoff sim drift, schematic).

The charge tolerance is now 1e-15 (chgtol, one decade below the default), set for every bench under [spice]. A matrix of eight corner, temperature and supply cases of a 60 us whole-circuit run, in which the old settings failed one case, then completed in every case at a cost of about 20 % more CPU time (the review runner of the time, schematic). A tolerance of 1e-16 also worked but doubled the time.
