* Plavon ramp current review: the currents into C1 with VC1 held at mid-ramp, against VB/R

* supply ramp, EN high from the start, RST and SW low
vsup vdd 0 pwl(0 0 5u {vdd})
xbias vdd 0 vdd vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc 0 0 vc1 cmp plavon_core

* VC1 at half of a typical VB, so that the mirror and the comparator input conduct as in a ramp
vhold vc1 0 0.1

.tran 1u 300u 0 5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach celsius 0 27 70
  option temp=$celsius
  run
  wrdata ramp_current_$celsius $PROBES v(xbias.vb) i(vhold)
end
.endc
.end
