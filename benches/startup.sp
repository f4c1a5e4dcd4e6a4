* Plavon startup: supply ramps of 10 us and 1 ms through a source resistance, first settled clock edge and READY

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* EN is tied to the supply, so the bias and the clock start with the supply alone
.param ramp=10u
.csparam slow_stop = {1m * 1.06 / vdd + 400u}
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd 1k
cdec vdd 0 100p
ren vdd en 10k

xdut vdd 0 en clk ready plavon
xload clk vdd load
xload_ready ready vdd load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice takes steps of a few ps at a CLK edge, which the 9 digits of wrdata cannot tell apart at 1 ms
set numdgt=12
save v(vdd) v(clk) v(xdut.biasok) v(ready)
* READY rises on the eighth CLK edge, seven periods of up to 36.6 us (ss) after the first, at 283 us
* at ss. The record runs three slow periods past that, so that the periods after READY can be held
* against the settled one.
tran 10n 400u 0 200n
wrdata startup_10us.txt v(vdd) v(clk) v(xdut.biasok) v(ready)
alterparam ramp=1m
reset
* With steps of up to 200 ns the 1 ms ramp lost its time step at node vdd at ss (timestep too small at
* 677 us, READY gates in the circuit), so its steps are held to 100 ns. BIASOK rises by the time the
* supply reaches 1.06 V, the highest rising VOK allowed, and READY eight periods later; the record
* then holds three more slow periods (11 of 36.6 us, 400 us after 1.06 V), as the 10 us ramp does at
* ss, so that the periods after READY can be held against the settled one.
tran 10n $&slow_stop 0 100n
wrdata startup_1ms.txt v(vdd) v(clk) v(xdut.biasok) v(ready)
* CPU time of the run, for the CPU table
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
