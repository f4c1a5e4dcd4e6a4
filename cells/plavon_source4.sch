v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_source4: starved source of 4 units} -140 -170 0 0 0.4 0.4 {}
T {0.3 um a unit, 4 x IB/4 from the PS mirror} 120 -10 0 0 0.2 0.2 {}
N 20 -100 20 -30 {lab=VDD}
N -100 0 -20 0 {lab=PS}
N 20 30 20 100 {lab=OUT}
C {iopin.sym} 20 -100 0 0 {name=p1 lab=VDD}
C {ipin.sym} -100 0 0 0 {name=p2 lab=PS}
C {opin.sym} 20 100 0 0 {name=p3 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS model=sg13_lv_pmos w=1.2u l=1u ng=1 m=1 spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VDD}
