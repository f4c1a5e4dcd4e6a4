* Plavon restart review: power-up with a 1 ms supply ramp, EN tied high

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/review/restart_circuit.spice

* the dip starts past the end of the record
.param ramp=1m dip_start=1.84m dip_level={vdd} dip_length=200u dip_edge=3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice takes steps of a few ps at a CLK edge, which the 9 digits of wrdata cannot tell apart at 1 ms
set numdgt=12
save v(vdd) v(clk) i(vbias) v(xdut.vg) v(biasok) v(ready)
* steps of at most 100 ns on the slow ramp, as in the startup bench: with 200 ns the run lost its time
* step at node vdd at ss (timestep too small at 669 us, supply near 0.72 V)
tran 10n 1420u 0 100n
wrdata restart.txt v(vdd) v(clk) i(vbias) v(xdut.vg) v(biasok) v(ready)
.endc
.end
