* plavon_wires: estimated wire loads of the top, kit cparasitic elements
* Each net between units gets the capacitance of a Metal2 run of the expected length at about 0.1 fF/um.
* The core is drawn, so VC1 takes its wiring from the extracted core. VC1 stays a port, since the
* review benches and the bias loop circuit connect it.

.subckt plavon_wires VSS VG PB PC RST SW VC1 CMP RUN IBOK CLK BIASOK READY
* bias to core and control, about 150 um
xvg VG VSS cparasitic c=15f
xpb PB VSS cparasitic c=15f
xpc PC VSS cparasitic c=15f
* core to control, about 100 um
xrst RST VSS cparasitic c=10f
xsw SW VSS cparasitic c=10f
xcmp CMP VSS cparasitic c=10f
* control to bias and bias to control, about 150 um
xrun RUN VSS cparasitic c=15f
xibok IBOK VSS cparasitic c=15f
* bias to the READY logic, about 150 um
xbiasok BIASOK VSS cparasitic c=15f
* control and READY logic to the pins
xclk CLK VSS cparasitic c=5f
xready READY VSS cparasitic c=5f
.ends plavon_wires
