* Plavon model: core ramps from the real bias, with reset, share and a test current from sources

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/plavon_wires.spice

* ramp k starts at t0 + k tp with RST falling, and RST rises again trst before the next
.param vsupply=1.2 t0=40u tp=15u trst=60n dsw=20n tsw=400n iinj=2n
* The supply ramps up as in the loop deck, so that every run starts from the all-zero state: from a
* DC supply the operating point at tt, 1.32 V, 50 C found no solution in the bias loop.
vsup vdd 0 pwl(0 0 5u {vsupply})
ren vdd en 10k

$SOURCES
rrst rsts rst 10k
rsw sws sw 10k

xbias vdd 0 en vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xwires 0 vg pb pc rst sw vc1 cmp en ibok 0 biasok 0 plavon_wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vc1) v(rst) v(sw) v(cmp)
$RUNS
.endc
.end
