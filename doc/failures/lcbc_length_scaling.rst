Leakage device that shrank less than its length grew
====================================================

Once rhigh took out most of the linear drift, the leakage device had to carry about a third of its old share. We first lengthened it from 1.95/8 to 1/20 um and ran the drift testbench on the schematic at 1.2 V. ff transistors with wcs passives then read 1.53 % (the frequency 1.5 % high at 70 C), because LCBC is largest against the ramp current there: the leakage is ff's and the ramp current is lowered by the slow resistor. At 1/40 um the same crossing still read 1.004 %, against the 1 % budget, and LCBC's share at 70 C had fallen by only a quarter for half the W/L.

The off-current of this stack does not follow 1/L. A DC run of the cutoff cascode MCO (1/1 um) over the leakage device at ff, 70 C, with its source held at 10 mV, gave 445, 283 and 175 pA for L of 20, 40 and 80 um. The node between the two devices sits at only 85 to 114 mV, so the leakage device is not saturated, and MCO sets part of the current. A lower share of the stack current at a lower VC2 also weakens the source feedback that held the old device back. So the current falls roughly as L to the power -0.65.

The device is now 1/50 um. The drift on the schematic reads 0.85 % at ff with wcs passives, 0.70 % at ss with bcs passives, 0.15 % at tt and 0.12 to 0.39 % at the two resistor-ratio crossings. A longer device would not fit beside the common-gate device within the core's 150 um width, and a narrower one would go below the 1 um that keeps its threshold spread low.
