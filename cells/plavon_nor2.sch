v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_nor2: starved two-input NOR, A next to TOP} -140 -320 0 0 0.4 0.4 {}
T {pull-ups take their current from the starved source on TOP} 100 -130 0 0 0.2 0.2 {}
T {thick oxide for fA off-current} 220 140 0 0 0.2 0.2 {}
N 20 -200 20 -150 {lab=TOP}
N 20 -90 20 -60 {}
N 20 0 20 30 {lab=Y}
N 20 30 180 30 {lab=Y}
N 180 30 260 30 {lab=Y}
N 20 90 20 120 {lab=VSS}
N 180 90 180 120 {lab=VSS}
N 20 120 100 120 {lab=VSS}
N 100 120 180 120 {lab=VSS}
N 100 120 100 160 {lab=VSS}
N -140 -120 -20 -120 {lab=A}
N -140 -30 -20 -30 {lab=B}
C {iopin.sym} -140 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 100 160 0 0 {name=p2 lab=VSS}
C {iopin.sym} 20 -200 0 0 {name=p3 lab=TOP}
C {ipin.sym} -140 -120 0 0 {name=p4 lab=A}
C {ipin.sym} -140 -30 0 0 {name=p5 lab=B}
C {opin.sym} 260 30 0 0 {name=p6 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP0 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=MP1 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=MN1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l6 lab=B}
