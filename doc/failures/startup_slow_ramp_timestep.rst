Start-up run stops on the slow ramp at the slow corner
======================================================

Once plavon_ready's gates were in the top, the startup testbench at ss_1p08V_0C stopped on its 1 ms supply ramp with "Timestep too small" and "trouble with node vdd" at 677 us, with the supply near 0.68 V and the clock running (signoff run signoff/plavon.toml in CI, core extracted). The same deck had run at every corner before the gates were added, and it still ran at tt and ff, so this is the convergence accident of the time step control that the chgtol note describes, moved by the added devices.

The 1 ms ramp now takes steps of at most 100 ns instead of 200 ns. A copy of the deck with that ramp alone then completed at ss in 563 s of CPU, and a copy with trtol 3 instead completed in 622 s (signoff sim, core extracted). We kept the shorter step because it costs less and touches only the ramp that failed.
