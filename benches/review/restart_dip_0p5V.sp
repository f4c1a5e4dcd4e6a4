* Plavon restart review: supply dip to 0.5 V for 200 us, EN tied high

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/review/restart_circuit.spice

.param ramp=10u dip_start=320u dip_level=0.5 dip_length=200u dip_edge=3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice takes steps of a few ps at a CLK edge, which the 9 digits of wrdata cannot tell apart at 1 ms
set numdgt=12
save v(vdd) v(clk) i(vbias) v(xdut.vg) v(biasok) v(ready)
tran 10n 946u 0 200n
wrdata restart.txt v(vdd) v(clk) i(vbias) v(xdut.vg) v(biasok) v(ready)
.endc
.end
