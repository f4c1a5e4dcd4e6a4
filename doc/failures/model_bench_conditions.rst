Model bench runs at the wrong supply and with the wrong period
==============================================================

The first model bench at tt gave the same leakage current at 0 and 27 C and failed its share fit at 50 C. Each block deck steps through its conditions with alterparam and option temp in one ngspice session. alterparam takes effect only at the next reset, and reset sets the temperature back to the corner's. The first condition of every deck therefore ran at the deck's default supply of 1.2 V (RST peaked at 1.206 V in the loop run at 1.08 V), the share run at 0 C ran at 27 C, and each later share run used the ramp period of the condition before it.

Every condition now sets its parameters, then resets, then sets its temperature. A test reads the written control lines and checks that order for two conditions.

The share fit then failed where C2 had not settled after six shares (gains of 130.3, 143.4 and 149.5 ns at tt, 50 C, 1.08 V). The gain closes in by a ratio of 0.36 to 0.56 a share at the three corners, more than the 0.25 that C2/(C1+C2) gives for a complete share, and with C1 tiled from half its units (the planted fault) by up to 0.87. The bench now takes the settled gain as the last gain plus the rest of the geometric series, accepts a ratio up to 0.9, and prints the worst ratio. The model then matches the transistors within 0.04 % at tt, 0.03 % at ss_1p08V_0C and 0.12 % at ff_1p32V_70C, and within 0.44 % on the circuit with the planted fault, at tt (model bench outside signoff with the inputs that signoff wrote, core extracted).
