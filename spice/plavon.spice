* plavon: top level, bias, core and control with estimated wire loads
* plavon_units keeps a supply pin for each unit, so that a testbench can measure their currents apart.

.include plavon_wires.spice

.subckt plavon VDD VSS EN CLK
xunits VDD VDD VDD VSS EN CLK plavon_units
.ends plavon

.subckt plavon_units VDD_BIAS VDD_CORE VDD_CTRL VSS EN CLK
xbias VDD_BIAS VSS RUN VG PB PC BIASOK plavon_bias
xcore VDD_CORE VSS VG PB PC RST SW VC1 CMP plavon_core
xctrl VDD_CTRL VSS EN VG CMP RST SW CLK RUN BIASOK plavon_ctrl
xwires VSS VG PB PC RST SW VC1 CMP RUN CLK BIASOK plavon_wires
.ends plavon_units
