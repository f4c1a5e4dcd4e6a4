* Plavon bias start-up: the bias unit's supply current from power-up, EN tied high, with every load

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/plavon_wires.spice
.include $ROOT/spice/plavon_ready.spice
.include $ROOT/benches/load.spice

* A 10 us ramp is the fast end of a power-on edge and leaves the reference the least time before
* the supply reaches 1.08 V. 100 ohm and 100 pF keep that edge (10 ns) and make the source a real one.
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 100
cdec vdd 0 100p

* the bias unit's current alone is sensed
vsense vdd vdd_bias 0
ren vdd en 10k

* The units are wired as in plavon_osc, except that the bias's EN is tied high from power-up
* rather than taken from RUN, so the start-up cannot lean on RUN lagging the supply.
xbias vdd_bias 0 vdd_bias vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xctrl vdd 0 en vg cmp rst sw clk run ibok plavon_ctrl
xwires 0 vg pb pc rst sw vc1 cmp run ibok clk biasok 0 plavon_wires
xload clk vdd load

* With the default trtol of 7 and steps of 200 ns or more, the time step collapses at node vdd at
* a comparator event (timestep too small), so the step control is tightened.
.option trtol=3

* KLU gives the same start-up time to a few ns as Sparse 1.3 and saves about an eighth of the run time.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsense)
* The record ends at 200 us. A reference that has not settled within it fails the row, which is
* stricter than the 500 us limit, and the run takes half the time of a 400 us record.
tran 10n 200u 0 500n
wrdata bias_startup.txt v(vdd) i(vsense)
.endc
.end
