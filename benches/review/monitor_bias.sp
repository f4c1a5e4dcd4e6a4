* Plavon monitor review: plavon_bias alone on a slow supply sweep, for the monitor's VOK under mismatch

.include $ROOT/spice/plavon_wires.spice

* The bias unit alone runs a sweep in a few seconds against minutes for the whole circuit, so the
* mismatch samples take this deck. The supply settles at {vdd} (1.2 V), falls to 0.7 V and rises to
* 1.1 V at 1.5 mV/us, as in the monitor bench.
.param t_top=60u slope=1.5e3 v_low=0.7 v_back=1.1
.param t_low={t_top + (vdd - v_low) / slope}
.csparam t_stop={t_top + (vdd - v_low) / slope + (v_back - v_low) / slope + 10u}
vsup sup 0 pwl(0 0 5u {vdd} {t_top} {vdd} {t_low} {v_low} {t_low + (v_back - v_low) / slope} {v_back}
+ {t_low + (v_back - v_low) / slope + 10u} {v_back})
rsup sup vdd 1k
cdec vdd 0 100p

* EN tied high; the wire loads of the top on every net of the unit
xbias vdd 0 vdd vg pb pc ibok biasok plavon_bias
xwires 0 vg pb pc rst sw vc1 cmp run ibok clk biasok 0 plavon_wires
rrst rst 0 10k
rsw sw 0 10k
rvc1 vc1 0 10k
rcmp cmp 0 10k
rrun run 0 10k
rclk clk 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(biasok)
tran 10n $&t_stop 0 200n
wrdata monitor_bias.txt v(vdd) v(biasok)
* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
