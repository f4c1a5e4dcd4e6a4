* Plavon monitor: the supply taken slowly from 1.2 V down below 0.7 V and back, then dropped fast, EN tied high

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* The supply settles at {vdd} (1.2 V), falls slowly to 0.66 V, so that whole clock periods are read
* down to 0.7 V, and rises slowly to 1.1 V, above every rising VOK, at 1.5 mV/us, which moves each
* crossing by the monitor's delay of a few us times the slope. It then drops to 0.7 V in 5 us, a
* brown-out edge, for the delay; 0.7 V lies below every falling VOK and above the supply at which the
* bias loop itself gives way at ss, 0 C. 100 us hold the first edge before the sweep, which passes
* 1.08 V, the period's reference, 80 us later, after more than seven ramps of C2's settling; 0.7 V is
* held for 15 us after the drop.
.param t_top=100u slope=1.5e3 v_low=0.66 v_back=1.1 t_edge=5u v_drop=0.7
.param t_low={t_top + (vdd - v_low) / slope}
.param t_back={t_low + (v_back - v_low) / slope}
.csparam t_stop={t_low + (v_back - v_low) / slope + 5u + 20u}
vsup sup 0 pwl(0 0 5u {vdd} {t_top} {vdd} {t_low} {v_low} {t_back} {v_back} {t_back + 5u} {v_back}
+ {t_back + 5u + t_edge} {v_drop} {t_back + 5u + t_edge + 15u} {v_drop})
rsup sup vdd 1k
cdec vdd 0 100p
ren vdd en 10k


* The units wired as in plavon_osc, without the READY gates, so that the bench reaches VG, PB and IBOK.
xbias vdd 0 run vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xctrl vdd 0 en vg cmp rst sw clk run ibok plavon_ctrl
xwires 0 vg pb pc rst sw vc1 cmp run ibok clk biasok 0 plavon_wires
xload clk vdd load

* The monitor's current: a second plavon_monitor, the monitor cell of plavon_bias, on the same VG, PB
* and IBOK and on a supply of its own at VDD. Its supply current is what the monitor adds to the bias
* unit's, since plavon_bias has a single supply pin.
vmon vdd vdd_mon 0
xmon_copy vdd_mon 0 vg pb ibok biasok_copy plavon_monitor

* Gear integration: with trapezoidal steps the run lost its time step at node vdd as the monitor
* switched on the slow fall (ss with bcs passives, 0 C).
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(clk) v(biasok) i(vmon)
tran 10n $&t_stop 0 200n
wrdata monitor.txt v(vdd) v(clk) v(biasok) i(vmon)
* CPU time of the run, for the CPU table
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
