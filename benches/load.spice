* load: what CLK or READY drives in the always-on domain, a kit cell input and 20 fF of wiring

.subckt load IN VDDL
xcell out IN VDDL 0 sg13g2_inv_1
cwire IN 0 20f
* the cell's output drives the next gate; left bare, it stalls the time step
cnext out 0 2f
.ends load
