Supply monitor's gate level pulled down by a falling supply
===========================================================

The sense stack's gates sit on VGT, a PTAT level held by a follower that carries only about IB/100. While the supply is good the stack's channel is inverted and lies at VDD, so a fast drop of VDD couples about 9 um² of thick-oxide gate capacitance onto VGT. On a drop from 1.2 to 0.66 V in 5 us at ss, 0 C, VGT fell from 0.125 V to 0.015 V with a 64 fF hold capacitor, which lowered the threshold by 0.11 V just when it was needed, and BIASOK fell 5.1 us after VDD crossed the falling VOK (signoff sim, the bias unit alone, a working deck that is not kept). The follower's gate node G1 followed VGT down through the follower's own gate capacitance, so VGT recovered only at the pace of the IB/100 diode current.

VGT now has 16 x 16 um of MIM (about 380 fF) and G1 8 x 8 um of its own, which hold VGT within a few tens of mV through the drop and let the follower pull it back within a few us.
