* Plavon mismatch: whole circuit from power-up at 0, 27 and 70 C, 1.2 V, settled clock at each

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* supply and enable through their source impedances
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
ren vdd en 10k

* the oscillator without the READY gates, which do not move the clock
xdut vdd vdd vdd 0 en clk biasok plavon_osc
xload clk vdd load


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=0
tran 10n 220u 0 200n
wrdata mismatch_0.txt v(clk)
option temp=27
tran 10n 220u 0 200n
wrdata mismatch_27.txt v(clk)
option temp=70
tran 10n 220u 0 200n
wrdata mismatch_70.txt v(clk)
* CPU time of the run, for the CPU table
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
