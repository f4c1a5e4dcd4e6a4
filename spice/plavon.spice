* plavon: top level, bias, core, control and READY logic with estimated wire loads
* plavon_units keeps a supply pin for each unit, so that a testbench can measure their currents apart.
* The READY logic runs from the control supply.

.include plavon_wires.spice
.include plavon_ready.spice

.subckt plavon VDD VSS EN CLK READY
xunits VDD VDD VDD VSS EN CLK BIASOK READY plavon_units
.ends plavon

.subckt plavon_units VDD_BIAS VDD_CORE VDD_CTRL VSS EN CLK BIASOK READY
xbias VDD_BIAS VSS RUN VG PB PC IBOK BIASOK plavon_bias
xcore VDD_CORE VSS VG PB PC RST SW VC1 CMP plavon_core
xctrl VDD_CTRL VSS EN VG CMP RST SW CLK RUN IBOK plavon_ctrl
xready BIASOK CLK EN READY VDD_CTRL VSS plavon_ready
xwires VSS VG PB PC RST SW VC1 CMP RUN IBOK CLK BIASOK READY plavon_wires
.ends plavon_units

* plavon_units without the READY gates, for the drift and supply benches. The gates only watch CLK,
* EN and BIASOK and add more devices than the oscillator has, so these long benches leave them out.
.subckt plavon_osc VDD_BIAS VDD_CORE VDD_CTRL VSS EN CLK BIASOK
xbias VDD_BIAS VSS RUN VG PB PC IBOK BIASOK plavon_bias
xcore VDD_CORE VSS VG PB PC RST SW VC1 CMP plavon_core
xctrl VDD_CTRL VSS EN VG CMP RST SW CLK RUN IBOK plavon_ctrl
xwires VSS VG PB PC RST SW VC1 CMP RUN IBOK CLK BIASOK VSS plavon_wires
.ends plavon_osc

