* Plavon enable review: power-up with EN high and 1 pF from VG to VSS

.include $ROOT/spice/plavon.spice
.include $ROOT/benches/load.spice

* supply, and EN from a driver on the same supply
vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10
cdec vdd 0 100p
ven drive 0 pwl(0 0 5u {vdd})
ren drive en 10k

xdut vdd vdd vdd 0 en clk biasok ready plavon_units
xload clk vdd load
xload_ready ready vdd load

* a kit cparasitic on VG inside the top, reached by its flattened name so the probes keep theirs
xvgload xdut.vg 0 cparasitic c=1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 250u 0 50n
wrdata enable.txt v(clk) v(en) v(xdut.vg) v(xdut.vc1) v(xdut.rst) v(xdut.run) i(vsup)
.endc
.end
