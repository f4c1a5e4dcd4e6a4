v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_cmp: common-gate comparator and current-limited inverter} -100 -360 0 0 0.4 0.4 {}
T {one unit, ICMP = IB/4,
no cascode, so X can reach
the inverter's trip at 1.08 V} 110 -195 0 0 0.25 0.25 {}
T {not connected} -100 -120 0 0 0.25 0.25 {}
T {one follower unit at IB/4,
so it trips at VC1 = VB} -280 -20 0 0 0.25 0.25 {}
T {X low during reset, so CMP re-arms
at once and rests while disabled} 140 140 0 0 0.25 0.25 {}
T {thick oxide trips 0.2 V or more
above VB, small for little CX} 460 -10 0 0 0.25 0.25 {}
T {IB limits crowbar and the CMP rise} 360 -300 0 0 0.25 0.25 {}
N -100 -240 20 -240 {lab=VDD}
N 20 -240 380 -240 {lab=VDD}
N 380 -240 500 -240 {lab=VDD}
N 500 -240 620 -240 {lab=VDD}
N 620 -240 740 -240 {lab=VDD}
N 20 -240 20 -210 {lab=VDD}
N 380 -240 380 -180 {lab=VDD}
N 500 -240 500 -180 {lab=VDD}
N 620 -240 620 -180 {lab=VDD}
N 740 -240 740 -180 {lab=VDD}
N -100 -180 -20 -180 {lab=PB}
N -100 0 -20 0 {lab=VG}
N 20 -150 20 -45 {lab=X}
N 20 -45 20 -30 {lab=X}
N 20 -45 220 -45 {lab=X}
N 220 -45 220 -30 {lab=X}
N 220 -45 300 -45 {lab=X}
N 300 -45 300 0 {lab=X}
N 300 0 340 0 {lab=X}
N 140 0 180 0 {lab=RST}
N 20 30 20 60 {lab=VC1}
N -100 60 20 60 {lab=VC1}
N 380 -120 380 -90 {lab=CMP}
N 500 -120 500 -90 {lab=CMP}
N 620 -120 620 -90 {lab=CMP}
N 740 -120 740 -90 {lab=CMP}
N 380 -90 380 -30 {lab=CMP}
N 380 -90 500 -90 {lab=CMP}
N 500 -90 620 -90 {lab=CMP}
N 620 -90 740 -90 {lab=CMP}
N 740 -90 860 -90 {lab=CMP}
N 220 30 220 120 {lab=VSS}
N 380 30 380 120 {lab=VSS}
N 220 120 380 120 {lab=VSS}
N 380 120 860 120 {lab=VSS}
C {iopin.sym} -100 -240 2 0 {name=p1 lab=VDD}
C {iopin.sym} 860 120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p3 lab=VG}
C {ipin.sym} -100 -180 0 0 {name=p4 lab=PB}
C {ipin.sym} -100 -90 0 0 {name=p5 lab=PC}
C {iopin.sym} -100 60 2 0 {name=p6 lab=VC1}
C {ipin.sym} 140 0 0 0 {name=p7 lab=RST}
C {opin.sym} 860 -90 0 0 {name=p8 lab=CMP}
C {lab_wire.sym} 120 -45 0 0 {name=l2 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPL model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCG model=sg13_lv_nmos w=0.3u l=5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MNI model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MXR model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -150 0 0 {name=MPI_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -150 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 340 -150 0 0 {name=l9 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -150 0 0 {name=MPI_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -150 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 460 -150 0 0 {name=l11 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPI_2 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -150 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l13 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -150 0 0 {name=MPI_3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -150 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 700 -150 0 0 {name=l15 lab=PB}
