* Plavon jitter review: short C1 ramps from the real bias with SW held low, for the slopes near the trip

.include $ROOT/spice/plavon.spice

.param t0=60u tlow=24u trst=0.6u ncycle=3
.param tper={tlow+trst+20n}
.param tstop={t0+ncycle*tper}

* supply ramp and enable through their source impedances
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
ren vdd en 10k

* RST and SW held high while the bias starts and settles, then RST low for tlow and high for trst,
* with SW low from then on
vrst rsts 0 pulse({vdd} 0 {t0} 10n 10n {tlow} {tper})
rrst rsts rst 10k
vswhold swh 0 pwl(0 {vdd} {t0} {vdd} {t0+10n} 0)
vsw sws swh 0
rsw sws sw 10k

xbias vdd 0 runc vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xctrl vdd 0 en vg cmp rstc swc clkc runc ibok plavon_ctrl
xwires 0 vg pb pc rst sw vc1 cmp runc ibok clkc biasok 0 plavon_wires

.tran 5n {tstop} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata ramp.txt v(vc1) v(cmp) v(rst) v(xbias.vb)
.endc
.end
