* plavon_core, extracted by Magic
.subckt plavon_bias VDD VSS VC1
C0 VC1 VSS 1p
.ends plavon_bias
.subckt plavon_core VDD VSS VG PB PC RST SW VC1 CMP
X0 VC1 VSS cap_cmim l=10.5u w=10.5u
X1 VC1 VSS cap_cmim l=10.5u w=10.5u
X2 xlcbc_vc2 VSS cap_cmim l=10.5u w=10.5u
X3 VSS VSS cap_cmim l=10.5u w=10.5u
X4 VC1 VSS cap_cmim l=10.5u w=10.5u
X5 CMP VSS VC1 VSS sg13_lv_pmos w=1u l=10u ng=1 m=1
Cw0 CMP VC1 1.28211e-15
Cw1 VC1 VSS 1.72577e-14
Cw2 xlcbc_vc2 VSS 4.95084e-15
Cw3 VC1 xlcbc_vc2 1.02805e-14
Rfloat0 xlcbc_vc2 0 1e15
.ends plavon_core
