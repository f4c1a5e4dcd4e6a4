* Plavon model: comparator, core and control in their loop from power-up, with SW held low

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/plavon_wires.spice
.include $ROOT/benches/load.spice

.param vsupply=1.2
vsup sup 0 pwl(0 0 5u {vsupply})
rsup sup vdd 10
cdec vdd 0 100p
ren vdd en 10k

* the core's share switch is held open, while the control's own SW drives its wire load
vsw sws 0 0
rsw sws sw 10k

xbias vdd 0 run vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xctrl vdd 0 en vg cmp rst swc clk run ibok plavon_ctrl
xwires 0 vg pb pc rst swc vc1 cmp run ibok clk biasok 0 plavon_wires
xload clk vdd load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vc1) v(cmp) v(rst) v(swc) v(biasok)
$RUNS
.endc
.end
