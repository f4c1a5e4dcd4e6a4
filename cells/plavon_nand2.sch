v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_nand2: starved two-input NAND, A next to VSS} -140 -230 0 0 0.4 0.4 {}
T {pull-ups take their current from the starved source on TOP} 260 -50 0 0 0.2 0.2 {}
T {thick oxide for fA off-current} 120 105 0 0 0.2 0.2 {}
N 20 -60 20 -100 {lab=TOP}
N 180 -60 180 -100 {lab=TOP}
N 20 -100 100 -100 {lab=TOP}
N 100 -100 180 -100 {lab=TOP}
N 100 -100 100 -140 {lab=TOP}
N 20 0 180 0 {lab=Y}
N 180 0 260 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 90 20 120 {}
N 20 180 20 220 {lab=VSS}
N -140 60 -20 60 {lab=B}
N -140 150 -20 150 {lab=A}
C {iopin.sym} -140 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 220 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 -140 0 0 {name=p3 lab=TOP}
C {ipin.sym} -140 150 0 0 {name=p4 lab=A}
C {ipin.sym} -140 60 0 0 {name=p5 lab=B}
C {opin.sym} 260 0 0 0 {name=p6 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=MP0 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -30 0 0 {name=l2 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -30 0 0 {name=MP1 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 140 -30 0 0 {name=l4 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN0 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=VSS}
