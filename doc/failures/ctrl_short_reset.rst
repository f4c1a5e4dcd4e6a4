Reset cut short by its own re-arm
=================================

To shorten the dead time, a pull-up on CMP (MCR) was added to re-arm the comparator during reset. With its gate on RSTB it turned on as soon as RSTB began to fall, so CMP recovered, TRIP fell and the one-shot never finished. RST peaked near 0.2 V and the flip-flop stopped toggling (signoff sim osc, tt, schematic). MCR now takes its gate from M, which falls only once RST is fully up.

The shorter reset (about 130 ns at tt) then left the toggle flip-flop, clocked by RST, without a long enough clock pulse at ff and 0 C, and CLK stopped after the first cycle. The flip-flop is now clocked by MLOW, which stays high for the whole share pulse, so its clock no longer depends on the reset width.
