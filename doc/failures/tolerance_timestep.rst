Time step collapse at looser simulator tolerances
=================================================

The tolerance study ran the osc deck at the three locked corners with looser [spice] options, to cut the CPU time of every bench (doc/tolerance_study.rst). Raising chgtol and abstol to 1e-14, or reltol to 1e-4, stopped most runs within the first 51 us with "Timestep too small" and "trouble with node vdd", which is the collapse that the chgtol note describes. reltol 3e-5 completed with gear but moved the settled period at ff by 121 ppm, beyond the 0.01 % bar, and failed at ss and ff with trapezoidal integration. reltol 2e-5 with trapezoidal integration stopped the same way at ff.

So chgtol and abstol stay at 1e-15, and only the integration method and reltol were free. The study's passing sets were reltol 2e-5 with gear (19 % fewer time points) and reltol 1e-5 with trapezoidal integration (26 % fewer). Both also completed the start-up deck at ss_1p08V_0C and three mismatch samples of the mismatch deck at tt, the benches where the collapse had been met before.
