Ramp current read from one ringing time point
=============================================

The first version of the ramp current bench read every current at the last time point of its 300 us record. At ss, 0 C the ratio of the ramp current to VB/R came out 0.7478 against 0.7518 at tt, and the resistor seemed to change its value by 1 % between two runs of the same circuit. With VC1 held by a source and nothing moving, the transient took 5 us steps, and trapezoidal integration rang from point to point: the current in R alternated between 22.80 and 23.04 nA and the comparator's load between 5.60 and 5.96 nA on successive points, for the whole second half of the record.

The bench now averages every current over 250 to 300 us, where the ringing cancels, and the three corners agree on the ratio within 0.6 %, flat to 0.04 % from 0 to 70 C.
