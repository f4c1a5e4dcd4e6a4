Extracted core below the centre frequency
=========================================

With the core extracted, the clock ran at 30.50 kHz at tt against 32.75 kHz on the schematic, and the osc record held only 8 settled cycles at ss, 1.08 V, 0 C (signoff sim osc, extracted core). The wiring on VC1 and on the comparator node X adds a few percent, and Magic's extraction adds about 6 fF of TopMetal1 to Metal5 capacitance on each MIM unit besides the cap_cmim device itself.

The unit capacitor of C1 and C2 is now 10.5 um square instead of 10.9 um, in the schematic and in the layout script alike, which puts tt at 32.61 kHz with the core extracted.

A later extraction of one unit alone (``make review-mim``) put only 0.73 fF between its plates beside the device, the fringe from TopMetal1's edge down to the Metal5 rim outside the MIM. The rest of the 6 fF a unit comes from the straps, dummy plates and feeds around the units, not from TopMetal1 over Metal5 inside a unit, and it is real.
