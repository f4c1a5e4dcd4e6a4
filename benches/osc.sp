* Plavon osc: whole circuit from power-up, settled clock, supply power and unit currents

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* supply and enable through their source impedances
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
vbias vdd vdd_bias 0
vcore vdd vdd_core 0
vctrl vdd vdd_ctrl 0
ren vdd en 10k

xdut vdd_bias vdd_core vdd_ctrl 0 en clk biasok ready plavon_units
xload clk vdd load
xload_ready ready vdd load


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 480u 0 200n
wrdata osc.txt v(clk) v(xdut.vc1) i(vbias) i(vcore) i(vctrl)
* CPU time of the run, for the CPU table
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
