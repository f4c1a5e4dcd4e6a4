* Plavon enable review: EN falls in the middle of a CLK low phase, then rises again

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* plavon.review_enable moves both EN edges to suit the clock of its reference run
.param en_fall=117.3u en_rise=160u

* supply, and EN from a driver on the same supply, with 10 ns edges once the supply is up
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
ven drive 0 pwl(0 0 5u {vdd} {en_fall} {vdd} {en_fall+1e-8} 0 {en_rise} 0 {en_rise+1e-8} {vdd})
ren drive en 10k

xdut vdd vdd vdd 0 en clk biasok ready plavon_units
xload clk vdd load
xload_ready ready vdd load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 290u 0 50n
wrdata enable.txt v(clk) v(en) v(xdut.vg) v(xdut.vc1) v(xdut.rst) v(xdut.run) i(vsup)
.endc
.end
