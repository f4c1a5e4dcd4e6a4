* Plavon model: comparator trip, VC1 swept at DC with the real bias, RST and SW low

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/plavon_wires.spice

.param vsupply=1.2
vsup vdd 0 {vsupply}
ren vdd en 10k
vrst rst 0 0
vsw sw 0 0
vforce vc1 0 0.2

xbias vdd 0 en vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xwires 0 vg pb pc rst sw vc1 cmp en ibok 0 biasok 0 plavon_wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
$RUNS
.endc
.end
