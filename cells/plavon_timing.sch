v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_timing: C1, its charging mirror and reset switch} -100 -330 0 0 0.4 0.4 {}
T {two units, ICH = IB/2} -100 -250 0 0 0.25 0.25 {}
T {cascode units} 230 -60 0 0 0.25 0.25 {}
T {C1 units, six make C1} 300 160 0 0 0.25 0.25 {}
T {thick oxide for low off-current,
RON below TRST/(9 C1) at ss, 0 C} 1020 150 0 0 0.25 0.25 {}
N -100 -200 20 -200 {lab=VDD}
N 20 -200 180 -200 {lab=VDD}
N 20 -200 20 -170 {lab=VDD}
N 180 -200 180 -170 {lab=VDD}
N 20 -110 20 -95 {lab=MH}
N 20 -95 20 -80 {lab=MH}
N 180 -110 180 -95 {lab=MH}
N 180 -95 180 -80 {lab=MH}
N 20 -95 180 -95 {lab=MH}
N -100 -140 -20 -140 {lab=PB}
N -100 -50 -20 -50 {lab=PC}
N 20 -20 20 0 {lab=VC1}
N 180 -20 180 0 {lab=VC1}
N 20 0 180 0 {lab=VC1}
N 180 0 300 0 {lab=VC1}
N 300 0 420 0 {lab=VC1}
N 420 0 540 0 {lab=VC1}
N 540 0 660 0 {lab=VC1}
N 660 0 780 0 {lab=VC1}
N 780 0 900 0 {lab=VC1}
N 900 0 1120 0 {lab=VC1}
N 1120 0 1240 0 {lab=VC1}
N 300 0 300 30 {lab=VC1}
N 420 0 420 30 {lab=VC1}
N 540 0 540 30 {lab=VC1}
N 660 0 660 30 {lab=VC1}
N 780 0 780 30 {lab=VC1}
N 900 0 900 30 {lab=VC1}
N 1120 0 1120 30 {lab=VC1}
N 300 90 300 120 {lab=VSS}
N 420 90 420 120 {lab=VSS}
N 540 90 540 120 {lab=VSS}
N 660 90 660 120 {lab=VSS}
N 780 90 780 120 {lab=VSS}
N 900 90 900 120 {lab=VSS}
N 1120 90 1120 120 {lab=VSS}
N 300 120 420 120 {lab=VSS}
N 420 120 540 120 {lab=VSS}
N 540 120 660 120 {lab=VSS}
N 660 120 780 120 {lab=VSS}
N 780 120 900 120 {lab=VSS}
N 900 120 1120 120 {lab=VSS}
N 1120 120 1240 120 {lab=VSS}
N 1020 60 1080 60 {lab=RST}
C {iopin.sym} -100 -200 2 0 {name=p1 lab=VDD}
C {iopin.sym} 1240 120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -140 0 0 {name=p3 lab=PB}
C {ipin.sym} -100 -50 0 0 {name=p4 lab=PC}
C {ipin.sym} 1020 60 0 0 {name=p5 lab=RST}
C {iopin.sym} 1240 0 0 0 {name=p6 lab=VC1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPH_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -140 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MCH_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=MPH_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -140 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 140 -140 0 0 {name=l4 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -50 0 0 {name=MCH_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 140 -50 0 0 {name=l6 lab=PC}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C1_0 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 60 0 0 {name=C1_1 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 60 0 0 {name=C1_2 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 60 0 0 {name=C1_3 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 60 0 0 {name=C1_4 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 60 0 0 {name=C1_5 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 60 0 0 {name=MRS model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 60 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} 100 -95 0 0 {name=l8 lab=MH}
