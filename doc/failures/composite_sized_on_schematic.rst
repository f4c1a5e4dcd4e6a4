Composite resistor sized on the schematic
=========================================

The rhigh part of R was first sized from drift runs on the schematic, with 3 rhigh strips beside 181 rppd strips (about 9.5 % of R in rhigh). Every case there stayed inside 1 %, the worst at 0.85 %. ``make crossings`` on the extracted core then read 1.20 % at ss with bcs passives, 0 C, and 0.83 % at the low resistor-ratio crossing, where the schematic had read 0.70 and 0.39 %.

The extracted core adds the wiring of VC1 and of the comparator's node X, and with it a frequency slope of about -65 ppm/K against the schematic. At the four cases run both ways it moved the deviation from 27 C by +0.19 to +0.26 points at 0 C and by -0.40 to -0.50 points at 70 C, almost the same everywhere. One more rhigh strip gives about +79 ppm/K at the typical ratio, so R is now 175 rppd strips and 4 rhigh strips (about 12.7 % in rhigh), sized against the extracted core.
