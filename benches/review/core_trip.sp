* Plavon core review: comparator trip, VC1 swept slowly through VB from the real bias

.include $ROOT/spice/plavon.spice

.param t0=250u olow=-8m ohigh=12m rate=40
.param tstop={t0+(ohigh-olow)/rate}

* supply ramp and enable through their source impedances
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
ren vdd en 10k

* VC1 follows VB at an offset that is held at olow while the bias settles, then swept up at rate.
* The follower senses VB inside the bias instance, so that the sweep needs no estimate of VB. It is
* filtered over 20 us because the CMP edge kicks VB by about a millivolt, and an unfiltered loop through
* VC1 stops the simulator at the trip.
evb vbr 0 xbias.vb 0 1
rvbf vbr vbf 1meg
cvbf vbf 0 20p
ebuf vbs 0 vbf 0 1
voff vc1s vbs pwl(0 {olow} {t0} {olow} {tstop} {ohigh})
rvc1 vc1s vc1 10k
* RST and SW held low
vrst rsts 0 0
rrst rsts rst 10k
vsw sws 0 0
rsw sws sw 10k

xbias vdd 0 runc vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xctrl vdd 0 en vg cmp rstc swc clkc runc ibok plavon_ctrl
xwires 0 vg pb pc rst sw vc1 cmp runc ibok clkc biasok 0 plavon_wires

.tran 10n {tstop} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata trip.txt v(vc1) v(cmp) v(xbias.vb) v(xcore.xcmp.x)
.endc
.end
