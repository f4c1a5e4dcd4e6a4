* plavon_core, extracted by Magic
.subckt plavon_core VDD VSS VG PB PC RST SW VC1 CMP
.ends
