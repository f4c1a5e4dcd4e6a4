* plavon_core: comparator, timing core and LCBC, drawn as one layout

.subckt plavon_core VDD VSS VG PB PC RST SW VC1 CMP
xcmp VDD VSS VG PB PC VC1 RST CMP plavon_cmp
xtiming VDD VSS PB PC RST VC1 plavon_timing
xlcbc VDD VSS VC1 SW plavon_lcbc
.ends plavon_core
