* Plavon supply: whole circuit from power-up at vdd_min, 1.2 V and vdd_max, settled clock at each

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* supply and enable through their source impedances; the load cell shares the supply
* one supply a run, picked by the selector parameters
.param pick_lo=1 pick_nom=0 pick_hi=0
.param vsupply={pick_lo*vdd_min + pick_nom*1.2 + pick_hi*vdd_max}
vsup sup 0 pwl(0 0 5u {vsupply})
rsup sup vdd 10
cdec vdd 0 100p
ren vdd en 10k

* the oscillator without the READY gates, which do not move the clock and would double the run time
xdut vdd vdd vdd 0 en clk biasok plavon_osc
xload clk vdd load


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 260u 0 200n
wrdata supply_lo.txt v(clk)
alterparam pick_lo=0
alterparam pick_nom=1
reset
tran 10n 260u 0 200n
wrdata supply_nom.txt v(clk)
alterparam pick_nom=0
alterparam pick_hi=1
reset
tran 10n 260u 0 200n
wrdata supply_hi.txt v(clk)
* CPU time of the run, for the CPU table
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
