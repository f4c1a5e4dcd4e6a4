Ramp current lost at hot ff through the PB enable switch
=======================================================

With the leakage path held off, the clock at ff fell 3.47 % from 0 to 70 C against 1.83 % at tt, and the ramp time VB/slope rose 4.7 % at ff against 1.7 % at tt. The resistor's own coefficient is the same at both corners, so the ramp current had to be falling against VB/R at hot ff, and LCBC was cancelling that loss along with the drift it was sized for.

``make review-ramp`` holds VC1 at 0.1 V and reads every current into C1 against the current in R through 0 V sources in a copy of the netlist. Run on 1298ebe (the bench copied into a checkout of that commit, schematic), the ratio of the ramp current to VB/R fell 1.88 % from 0 to 70 C at ff and 0.24 % at tt. Its cause was MEN_PB in plavon_bias, the thin-oxide PMOS (0.3/0.13 um) that pulls PB to VDD while EN is low. Off, it still fed 445 pA into PB at ff, 70 C (2.0 % of the 21.7 nA in R, 28.5 pA at 0 C), and that current reached the reference branch's drain beside MP1, so every mirror copied 2 % less than IB. The reset switch MRS leaked 5.2 pA there, and the pass switch MPS a few femtoamperes.

MEN_PB is now a thick-oxide PMOS (0.3/0.45 um), which leaks 4.3 pA at ff, 70 C. The ratio now moves by +0.04 % at ff, -0.02 % at tt and 0.00 % at ss from 0 to 70 C (doc/review/ramp_current.rst), and the ff drift with the leakage path held off fell from 3.47 to 1.55 %, close to tt's 1.62 %.
