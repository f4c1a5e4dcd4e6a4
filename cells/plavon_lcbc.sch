v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_lcbc: leakage-current-based compensation} -120 -260 0 0 0.4 0.4 {}
T {cutoff cascode holds the
leakage device's VDS off VDD} -320 -90 0 0 0.25 0.25 {}
T {gate-grounded leakage source, long so that
it cancels only what R leaves at the hot end} -320 10 0 0 0.25 0.25 {}
T {C2 units, C2 = C1/3} 160 240 0 0 0.25 0.25 {}
T {thick oxide pass switch,
fA off-current} 540 40 0 0 0.25 0.25 {}
N 20 -140 20 -90 {lab=VDD}
N 20 -30 20 0 {lab=NL}
N 20 60 20 100 {lab=VC2}
N 20 100 160 100 {lab=VC2}
N 160 100 280 100 {lab=VC2}
N 280 100 500 100 {lab=VC2}
N 160 100 160 130 {lab=VC2}
N 280 100 280 130 {lab=VC2}
N 160 190 160 220 {lab=VSS}
N 280 190 280 220 {lab=VSS}
N -20 -60 -60 -60 {lab=VSS}
N -60 -60 -60 30 {lab=VSS}
N -60 30 -20 30 {lab=VSS}
N -60 30 -60 220 {lab=VSS}
N -60 220 160 220 {lab=VSS}
N 160 220 280 220 {lab=VSS}
N 280 220 600 220 {lab=VSS}
N 400 130 460 130 {lab=SW}
N 500 160 600 160 {lab=VC1}
C {iopin.sym} 20 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} 600 220 0 0 {name=p2 lab=VSS}
C {iopin.sym} 600 160 0 0 {name=p3 lab=VC1}
C {ipin.sym} 400 130 0 0 {name=p4 lab=SW}
C {lab_wire.sym} 20 -15 0 0 {name=l1 lab=NL}
C {lab_wire.sym} 90 100 0 0 {name=l2 lab=VC2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MCO model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MLK model=sg13_lv_nmos w=1u l=50u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 160 0 0 {name=C2_0 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 160 0 0 {name=C2_1 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 130 0 0 {name=MPS model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 130 0 1 {name=l5 lab=VSS}
