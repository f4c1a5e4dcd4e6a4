* Plavon startup: supply ramp through a source resistance, first full-swing clock edge

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* a fast ramp from a 1 kohm source, with EN tied to the supply; the bias then starts after the supply is up
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1k
cdec vdd 0 100p
ren vdd en 10k

xdut vdd 0 en clk plavon
xload clk vdd load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 150u 0 200n
wrdata startup.txt v(vdd) v(clk)
.endc
.end
