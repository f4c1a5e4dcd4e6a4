Supply monitor that oscillated at its threshold
===============================================

An early monitor set its threshold with a long thick-oxide PMOS diode (node A, sunk by a mirror of IB) and compared the current of a matched PMOS, gated by A, against a second sink. Its hysteresis added a sink to A while BIASOK was low. On a slow supply sweep of the bias unit alone (signoff sim, a working deck that is not kept) BIASOK then toggled every 8 to 10 us for some 50 mV around VOK at ss and tt: a larger current in the diode raises the mirror's gate drive, so the added sink pushed the comparator towards "supply good", which is negative feedback, and the slow diode made it a relaxation oscillator.

The hysteresis now adds its sink at the comparator's own node S, which pulls S further down while BIASOK is low, and the threshold is no longer set by a diode and a mirror (see the note on the long sense device).
