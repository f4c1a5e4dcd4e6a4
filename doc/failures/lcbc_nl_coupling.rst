Leakage node charged by its VDD neighbour at power-up
====================================================

With the smaller leakage device, the supply testbench at fs, 1.2 V, 27 C gave no figure at 1.32 V (``make crossings``, extracted core): its seven periods in 260 us agreed within 0.02 % only from the fifth on, after a tail of 0.046, 0.037 and 0.031 %. A copy of the run that saved the inner nodes showed the cause. In the layout the node NL between the cutoff cascode and the leakage device ran on the Metal3 track beside VDD, 3.97 fF against about 10 fF in all, so the supply ramp lifted it to 0.39 V. Its only way down is the leakage current itself, a few pA at fs, and NL took about 150 us to fall to its settled 82 mV while the charge that C2 collected each ramp crept with it.

NL now runs between VC2 and VSS, and VDD moved one track down (layout/plavon_core.tcl). Its coupling to VDD is 0.23 fF, it starts near 75 mV, and in the same run the periods agree within 0.016 % from the second one on. DRC and LVS of the core are clean.
