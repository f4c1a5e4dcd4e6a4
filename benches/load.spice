* load: what CLK drives in the always-on domain, a kit cell input and 20 fF of wiring

.subckt load CLK
vload vddl 0 {vdd}
xcell out CLK vddl 0 sg13g2_inv_1
cwire CLK 0 20f
.ends load
