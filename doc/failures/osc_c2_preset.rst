Presetting C2 for a shorter settling
====================================

To fit more settled cycles into the osc record, C2 was preset with an .ic of 8 mV and then 2 mV. At ss, 1.08 V, 0 C the record still held 9 settled cycles, against the 10 we aim for, with the first clock period 1.6 % short (signoff sim osc, extracted core). A scratch copy of the run that saved VC2 showed why: the supply ramp charges C2 to about 42 mV through the cutoff cascode and the leakage device before the first ramp, whatever its value at time zero. C2 then loses three quarters of its error at each share, as designed.

The preset was taken out of the benches again. The slow corner keeps 9 settled cycles, above the function row's 8, and the shortfall against our own aim of 10 is listed in signoff/pending.
