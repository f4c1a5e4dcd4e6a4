* Bias cell stand-in for the loop probe: two MP2 devices, other PB gates, and a later cell with an XMP2
.subckt plavon_bias VDD VSS EN VG PB PC
XMP1_0 M1 PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMC1_0 PB PC M1 VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMP2_0 M2 PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMC2_0 VG PC M2 VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMP2_1 M2 PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMC2_1 VG PC M2 VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMP3 VCG PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
XMHV VG VG VSS VSS sg13_hv_nmos w=40u l=0.5u ng=1 m=1
.ends
.subckt plavon_other VDD PB OUT
XMP2_0 OUT PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
.ends
