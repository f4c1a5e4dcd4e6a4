* Plavon restart review: supply ramp and dip through the source resistance with EN tied high

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* plavon.review_restart sets the ramp, the dip and the stop time of each case
.param ramp=10u dip_start=200u dip_level=0.5 dip_length=200u dip_edge=3u
vsup sup 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start+dip_edge} {dip_level}
+ {dip_start+dip_edge+dip_length} {dip_level} {dip_start+2*dip_edge+dip_length} {vdd})
rsup sup vdd 1k
cdec vdd 0 100p
vbias vdd vdd_bias 0
ren vdd en 10k

xdut vdd_bias vdd vdd 0 en clk biasok ready plavon_units
xload clk vdd load
xload_ready ready vdd load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice takes steps of a few ps at a CLK edge, which the 9 digits of wrdata cannot tell apart at 1 ms
set numdgt=12
save v(vdd) v(clk) i(vbias) v(xdut.vg)
tran 10n 700u 0 200n
wrdata restart.txt v(vdd) v(clk) i(vbias) v(xdut.vg)
.endc
.end
