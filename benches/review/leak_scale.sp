* Plavon leakage scale check: off-current of the LCBC leakage device at its multiplier of 1, 0.5 and 2

* plavon.review_leak writes the three device lines below from the netlist's own XMLK line
$DEVICES

* gate and bulk at ground like XMLK in plavon_lcbc, source a little above ground as C2 sits
vd drain 0 0.6
vs source 0 20m
vsense_unit drain drain_unit 0
vsense_half drain drain_half 0
vsense_double drain drain_double 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd 0.2 1.2 0.2
wrdata leak_scale_corner.txt i(vsense_unit) i(vsense_half) i(vsense_double)
option temp=70
dc vd 0.2 1.2 0.2
wrdata leak_scale_70.txt i(vsense_unit) i(vsense_half) i(vsense_double)
.endc
.end
