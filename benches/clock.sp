* Plavon clock: whole circuit without the READY gates from power-up, settled clock

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* supply and enable through their source impedances
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
ren vdd en 10k

* the READY gates only watch CLK, so a bench that needs the clock alone leaves them out
xdut vdd vdd vdd 0 en clk biasok plavon_osc
xload clk vdd load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 260u 0 200n
wrdata clock.txt v(clk)
* CPU time of the run, for the CPU table
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
