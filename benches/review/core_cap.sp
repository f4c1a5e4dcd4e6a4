* Plavon core review: C1 and C2 as placed, from the current of a slow voltage ramp

.include $ROOT/spice/plavon.spice

.param vstart=0.05 vstop=0.3 tramp=10u

vsup sup 0 {vdd}
rsup sup vdd 10
cdec vdd 0 100p

* C1 in the timing cell, with its charging mirror off and the reset switch open
vrc1 rc1 0 pwl(0 {vstart} 1u {vstart} {1u+tramp} {vstop} {2u+tramp} {vstop})
rc1 rc1 vc1 1k
xtiming vdd 0 vdd vdd 0 vc1 plavon_timing

* C2 in the LCBC, reached through the pass switch held on
vrc2 rc2 0 pwl(0 {vstart} 1u {vstart} {1u+tramp} {vstop} {2u+tramp} {vstop})
rc2 rc2 vc1l 1k
xlcbc vdd 0 vc1l vdd plavon_lcbc

.tran 10n {2u+tramp} 0 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata cap.txt v(vc1) i(vrc1) v(xlcbc.vc2) i(vrc2)
.endc
.end
