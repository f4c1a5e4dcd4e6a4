Cascode gate of the follower without current at power-up
=========================================================

The gate VCG of the follower's NMOS cascode MCAS is set by a replica stack (MP3, MLC, MHC) that gets its current from a PB mirror. At power-up PB sits at VDD, so VCG had no current, MCAS stayed off and the start-up current injected into VG could not close the loop. The bias stayed off in a whole-circuit run at tt, 1.2 V, 27 C (schematic).

A second stacked start-up device pair (MSC_0, MSC_1) now injects into VCG from the same switch and gate as the VG injector, so MCAS conducts as soon as the start-up fires. Both injectors stop together when SG rises.

Note that after the start-up release was cascoded (Bias start-up released on PB alone), a run with the VCG injector left unpowered still started at all three corners (signoff sim bias on a patched copy, schematic), so the second injector is now a margin rather than the only way in.
