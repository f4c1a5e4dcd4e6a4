.subckt plavon_core VDD VSS VG PB PC RST SW VC1 CMP
.ends
