* plavon_core with the comparator's PB pin last, unlike the bench order

.subckt plavon_core VDD VSS VG PB PC RST SW VC1 CMP
xcmp VDD VSS VG PC VC1 RST CMP PB plavon_cmp
xtiming VDD VSS PB PC RST VC1 plavon_timing
xleak VDD VSS VC1 SW plavon_lcbc
.ends plavon_core
