v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_inv: starved inverter} -140 -230 0 0 0.4 0.4 {}
T {pull-up current comes from the starved source on TOP} 120 -40 0 0 0.2 0.2 {}
T {thick oxide for fA off-current} 120 50 0 0 0.2 0.2 {}
N 20 -140 20 -60 {lab=TOP}
N 20 0 20 30 {lab=Y}
N 20 0 160 0 {lab=Y}
N 20 90 20 140 {lab=VSS}
N -60 -30 -20 -30 {lab=A}
N -60 60 -20 60 {lab=A}
N -60 -30 -60 20 {lab=A}
N -60 20 -60 60 {lab=A}
N -140 20 -60 20 {lab=A}
C {iopin.sym} -140 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 140 0 0 {name=p2 lab=VSS}
C {iopin.sym} 20 -140 0 0 {name=p3 lab=TOP}
C {ipin.sym} -140 20 0 0 {name=p4 lab=A}
C {opin.sym} 160 0 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=MP model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=VSS}
