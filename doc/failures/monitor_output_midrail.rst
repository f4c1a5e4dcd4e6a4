Simulator time step lost as the monitor released BIASOK after a dip
===================================================================

The monitor's output stage pulled MONB down with a thick-oxide NMOS of 0.4/0.5 um on VG, about
IB/100. In the restart review's dip to 0.5 V at ss, 1.08 V, 0 C (``make review-restart``, schematic)
the run stopped with "timestep too small" at 415 us, about 9 us after the supply was back, as the
monitor released BIASOK. MONB fell at IB/100 once S had risen, so the output NOR and its buffer sat
near mid-rail for microseconds with both halves conducting, and the time step control gave way
there. The review's 1 ms ramp at the same corner stopped too, at 669 us with the supply near 0.72 V,
the accident of the startup bench's slow ramp (see the note on that ramp).

MONB's pull-down is now 2/0.5 um, about IB/20. It carries current only while MIP pulls MONB up, so
the monitor's static current is unchanged (monitor_na 3.94 nA at tt before and after, signoff sim
monitor). MONB now falls fast enough that the NOR passes mid-rail in a fraction of a microsecond,
and the dips to 0.5 and 0.3 V ran through at both corners of the review, with the dips moved to
320 us so that READY is up when they begin. The review's 1 ms ramp takes steps of at most 100 ns,
as the startup bench's does, and ran through at both corners. The monitor's VOK over 20 mismatch
samples was rerun after the change (``make review-monitor``).
