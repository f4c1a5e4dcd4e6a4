Model bench share run without an operating point
================================================

In the CI run of 9517ab0 the model bench failed at tt: its share run at 1.32 V and 50 C found no operating point (gmin and source stepping failed, singular matrix at an inner node of the rppd part of R), ngspice went on from a transient start, and the bench counted the warning as a failed run, so model_period and model_frequency had no value and the planted C1 fault could catch nothing. The share deck held its supply at a DC value from time zero, so each temperature began from an operating point of the whole bias loop, which has more than one. The runs at 0, 27 and 70 C and at the other corners converged, and a lower gmin let this one through as well, by chance rather than by design.

The share deck now ramps its supply from zero in 5 us, as the loop deck does, and every run starts from the all-zero state. The first RST fall comes 40 us later, after the bias has settled (the bias_startup row reads 16 to 33 us at the crossings). The model bench at tt then reads a period error of 0.04 % (signoff sim, extracted core).
