.subckt plavon_cmp VDD VSS VG PC VC1 RST CMP PB
XMPL ML PB VDD VDD sg13_lv_pmos w=1u l=10u
.ends
