Second operating point of the reference
=======================================

At ss with bcs passives, 1.08 V, 0 C, a run with the bias EN high from power-up settled with PB at 0.19 V, VCG at 1.02 V and VB at 0.09 V instead of 0.25 V (scratch deck, schematic). MP3, which feeds the replica that sets VCG, was the only mirror leg without a cascode. With PB pulled low it ran at about 300 nA, lifted VCG and turned MCAS fully on, which held PB low. The other legs were starved by their cascodes, because PC had not come down yet.

MP3 now has its cascode MC3 like every other leg, and the loop reaches its intended state at the three corners and at this crossing.
