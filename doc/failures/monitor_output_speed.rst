Supply monitor late on a deep drop at the slow corner
=====================================================

With the fast drop of the monitor bench taken to 0.62 V, BIASOK fell 4.5 to 6.6 us after VDD crossed the falling VOK at ss, 0 C, against 5 us (signoff sim monitor and the bias unit alone on the same drop, working decks that are not kept). Two things added up. At 0.62 V and 0 C the bias loop itself runs out of headroom, VG sagged by 40 to 50 mV, and the reference sink, a mirror of VG, lost about two thirds of its current while it had to pull S down. And the output NOR's thick-oxide pull-down, with 0.62 V on its gate, took 2.5 us to bring BIASOK low after MONB had risen.

The NOR's pull-down on MONB is now 1.2 um wide, the sense stack is 20 um long instead of 30 um, so that less of its channel charge lands on S, and the bench drops the supply to 0.7 V, below every falling VOK and above the supply where the bias loop gives way at ss. The slow sweep then still went down to 0.62 V for the period; to save CPU time it now turns at 0.66 V, so that the last whole period is read at about 0.7 V, and where the period has not moved 1 % by then the margin is a lower bound.
