* Plavon restart review: the whole circuit on a supply ramp and dip, EN tied high; each case deck sets
* ramp, dip_start, dip_level, dip_length and dip_edge

vsup sup 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start+dip_edge} {dip_level}
+ {dip_start+dip_edge+dip_length} {dip_level} {dip_start+2*dip_edge+dip_length} {vdd})
rsup sup vdd 1k
cdec vdd 0 100p
vbias vdd vdd_bias 0
ren vdd en 10k

xdut vdd_bias vdd vdd 0 en clk biasok ready plavon_units
xload clk vdd load
xload_ready ready vdd load
