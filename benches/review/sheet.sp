* Plavon resistor sheets: one strip of rhigh and one of rppd as drawn in plavon_bias, and their ratio

xhigh high 0 0 rhigh w=0.5u l=96u m=1 b=0
xpoly poly 0 0 rppd w=0.5u l=96u m=1 b=0
* about the 1.2 mV that a strip of R carries in the bias
vhigh high 0 {vdd / 1000}
vpoly poly 0 {vdd / 1000}

.control
set num_threads=1
op
let rhigh_kohm = -v(high) / i(vhigh) / 1000
let rppd_kohm = -v(poly) / i(vpoly) / 1000
* ratio against the kit's typical sheets, 1360 and 260 ohm/sq, over the two effective widths
let ratio_pct = (rhigh_kohm / rppd_kohm) / (1360 / 260 * (0.5 + 0.012) / (0.5 - 0.08)) * 100 - 100
print rhigh_kohm rppd_kohm ratio_pct
.endc
.end
