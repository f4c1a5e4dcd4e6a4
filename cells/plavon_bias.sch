v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_bias: thin/thick-oxide reference, IB = VB/R} -2000 -560 0 0 0.4 0.4 {}
T {enable inverter} -2000 -330 0 0 0.25 0.25 {}
T {start-up} -1560 -500 0 0 0.3 0.3 {}
T {reference loop} -300 -500 0 0 0.3 0.3 {}
T {cascode gate: a replica of MCAS
on a replica of MHV, at IB/4} 1000 -500 0 0 0.25 0.25 {}
T {PMOS cascode gate: a unit diode
on a wide diode, at IB/4} 1340 -500 0 0 0.25 0.25 {}
T {no start-up current
while disabled} -1420 -350 0 0 0.2 0.2 {}
T {injects into VG
while SG is low} -1680 -260 0 0 0.2 0.2 {}
T {stacked, so its off-current
into VG stays in pA} -1720 -170 0 0 0.2 0.2 {}
T {also lifts VCG, so
that MCAS can conduct} -1120 -260 0 0 0.2 0.2 {}
T {stacked like MST} -1120 -170 0 0 0.2 0.2 {}
T {IB/4 lifts SG once the loop runs} -820 -360 0 0 0.2 0.2 {}
T {cascoded, so SG waits for
PC as well as PB} -820 -270 0 0 0.2 0.2 {}
T {gate-off leakage re-arms SG,
far below IB/4} -1100 -20 0 0 0.2 0.2 {}
T {arms the start-up
while disabled} -620 -60 0 0 0.2 0.2 {}
T {holds the mirror off} -560 -190 0 0 0.2 0.2 {}
T {MP1: mirror units, long for output resistance
MC1: cascode units, same density as MP1} -300 -460 0 0 0.2 0.2 {}
T {holds the follower drain at VG} -290 -180 0 0 0.2 0.2 {}
T {follower units, same as the comparator input} -300 -5 0 0 0.2 0.2 {}
T {10 Mohm sets IB = VB/R} -250 40 0 0 0.2 0.2 {}
T {MP2: 1:1 with MP1
MC2: 1:1 with MC1} 400 -460 0 0 0.2 0.2 {}
T {wide thick oxide sets
VB near 0.2 V} 480 -20 0 0 0.2 0.2 {}
T {discharges VG} 860 0 0 0 0.2 0.2 {}
T {one unit, IB/4} 1160 -360 0 0 0.2 0.2 {}
T {MCAS over 4 at IB/4} 1160 -170 0 0 0.2 0.2 {}
T {MHV over 4 at IB/4} 1180 -40 0 0 0.2 0.2 {}
T {its VSG is the drop across
each MP, 0.1 to 0.3 V} 1480 -360 0 0 0.2 0.2 {}
T {unit density, so
PC + VSG(MC) = VDD - VSG(MPD0)} 1480 -270 0 0 0.2 0.2 {}
T {MHV over 4, IB/4} 1500 -40 0 0 0.2 0.2 {}
N -2000 -400 -1880 -400 {lab=VDD}
N -1880 -400 -1480 -400 {lab=VDD}
N -1480 -400 -880 -400 {lab=VDD}
N -880 -400 -480 -400 {lab=VDD}
N -480 -400 -280 -400 {lab=VDD}
N -280 -400 -120 -400 {lab=VDD}
N -120 -400 40 -400 {lab=VDD}
N 40 -400 200 -400 {lab=VDD}
N 200 -400 420 -400 {lab=VDD}
N 420 -400 580 -400 {lab=VDD}
N 580 -400 740 -400 {lab=VDD}
N 740 -400 900 -400 {lab=VDD}
N 900 -400 1100 -400 {lab=VDD}
N 1100 -400 1420 -400 {lab=VDD}
N -1880 -400 -1880 -280 {lab=VDD}
N -1480 -400 -1480 -370 {lab=VDD}
N -880 -400 -880 -370 {lab=VDD}
N -480 -400 -480 -280 {lab=VDD}
N -280 -400 -280 -370 {lab=VDD}
N -120 -400 -120 -370 {lab=VDD}
N 40 -400 40 -370 {lab=VDD}
N 200 -400 200 -370 {lab=VDD}
N 420 -400 420 -370 {lab=VDD}
N 580 -400 580 -370 {lab=VDD}
N 740 -400 740 -370 {lab=VDD}
N 900 -400 900 -370 {lab=VDD}
N 1100 -400 1100 -370 {lab=VDD}
N 1420 -400 1420 -370 {lab=VDD}
N -2000 100 -1880 100 {lab=VSS}
N -1880 100 -940 100 {lab=VSS}
N -940 100 -880 100 {lab=VSS}
N -880 100 -680 100 {lab=VSS}
N -680 100 -40 100 {lab=VSS}
N -40 100 660 100 {lab=VSS}
N 660 100 840 100 {lab=VSS}
N 840 100 1100 100 {lab=VSS}
N 1100 100 1420 100 {lab=VSS}
N -1880 -130 -1880 100 {lab=VSS}
N -880 -40 -880 100 {lab=VSS}
N -680 -40 -680 100 {lab=VSS}
N -40 50 -40 100 {lab=VSS}
N 660 -40 660 100 {lab=VSS}
N 840 -40 840 100 {lab=VSS}
N 1100 -40 1100 100 {lab=VSS}
N 1420 -40 1420 100 {lab=VSS}
N -2000 -205 -1940 -205 {lab=EN}
N -1940 -250 -1940 -205 {lab=EN}
N -1940 -205 -1940 -160 {lab=EN}
N -1940 -250 -1920 -250 {lab=EN}
N -1940 -160 -1920 -160 {lab=EN}
N -1880 -220 -1880 -205 {lab=ENB}
N -1880 -205 -1880 -190 {lab=ENB}
N -1880 -205 -1780 -205 {lab=ENB}
N -1480 -310 -1480 -295 {lab=NST}
N -1480 -295 -1480 -280 {lab=NST}
N -1480 -295 -1180 -295 {lab=NST}
N -1180 -295 -1180 -280 {lab=NST}
N -1480 -220 -1480 -190 {lab=NST1}
N -1180 -220 -1180 -190 {lab=NST2}
N -1540 -250 -1520 -250 {lab=SG}
N -1540 -160 -1520 -160 {lab=SG}
N -1540 -250 -1540 -160 {lab=SG}
N -1240 -250 -1220 -250 {lab=SG}
N -1240 -160 -1220 -160 {lab=SG}
N -1240 -250 -1240 -160 {lab=SG}
N -880 -310 -880 -280 {lab=M4}
N -880 -220 -880 -115 {lab=SG}
N -880 -115 -880 -100 {lab=SG}
N -880 -115 -680 -115 {lab=SG}
N -680 -115 -680 -100 {lab=SG}
N -920 -70 -940 -70 {lab=VSS}
N -940 -70 -940 100 {lab=VSS}
N -480 -220 -480 -205 {lab=PB}
N -480 -205 -280 -205 {lab=PB}
N -280 -310 -280 -295 {lab=M1}
N -280 -295 -280 -280 {lab=M1}
N -120 -310 -120 -295 {lab=M1}
N -120 -295 -120 -280 {lab=M1}
N 40 -310 40 -295 {lab=M1}
N 40 -295 40 -280 {lab=M1}
N 200 -310 200 -295 {lab=M1}
N 200 -295 200 -280 {lab=M1}
N -280 -295 -120 -295 {lab=M1}
N -120 -295 40 -295 {lab=M1}
N 40 -295 200 -295 {lab=M1}
N -280 -220 -280 -205 {lab=PB}
N -120 -220 -120 -205 {lab=PB}
N 40 -220 40 -205 {lab=PB}
N 200 -220 200 -205 {lab=PB}
N -280 -205 -120 -205 {lab=PB}
N -120 -205 -40 -205 {lab=PB}
N -40 -205 40 -205 {lab=PB}
N 40 -205 200 -205 {lab=PB}
N -40 -205 -40 -190 {lab=PB}
N -40 -130 -40 -115 {lab=DL}
N -280 -115 -120 -115 {lab=DL}
N -120 -115 -40 -115 {lab=DL}
N -40 -115 40 -115 {lab=DL}
N 40 -115 200 -115 {lab=DL}
N -280 -115 -280 -100 {lab=DL}
N -120 -115 -120 -100 {lab=DL}
N 40 -115 40 -100 {lab=DL}
N 200 -115 200 -100 {lab=DL}
N -280 -40 -280 -25 {lab=VB}
N -120 -40 -120 -25 {lab=VB}
N 40 -40 40 -25 {lab=VB}
N 200 -40 200 -25 {lab=VB}
N -280 -25 -120 -25 {lab=VB}
N -120 -25 -40 -25 {lab=VB}
N -40 -25 40 -25 {lab=VB}
N 40 -25 200 -25 {lab=VB}
N -40 -25 -40 -10 {lab=VB}
N 420 -310 420 -295 {lab=M2}
N 420 -295 420 -280 {lab=M2}
N 580 -310 580 -295 {lab=M2}
N 580 -295 580 -280 {lab=M2}
N 740 -310 740 -295 {lab=M2}
N 740 -295 740 -280 {lab=M2}
N 900 -310 900 -295 {lab=M2}
N 900 -295 900 -280 {lab=M2}
N 420 -295 580 -295 {lab=M2}
N 580 -295 740 -295 {lab=M2}
N 740 -295 900 -295 {lab=M2}
N 420 -220 420 -205 {lab=VG}
N 580 -220 580 -205 {lab=VG}
N 740 -220 740 -205 {lab=VG}
N 900 -220 900 -205 {lab=VG}
N 420 -205 580 -205 {lab=VG}
N 580 -205 660 -205 {lab=VG}
N 660 -205 740 -205 {lab=VG}
N 740 -205 900 -205 {lab=VG}
N 660 -205 660 -120 {lab=VG}
N 660 -120 660 -100 {lab=VG}
N 620 -70 600 -70 {lab=VG}
N 600 -70 600 -120 {lab=VG}
N 600 -120 660 -120 {lab=VG}
N 660 -120 840 -120 {lab=VG}
N 840 -120 840 -100 {lab=VG}
N 1100 -310 1100 -200 {lab=VCG}
N 1100 -200 1100 -190 {lab=VCG}
N 1060 -160 1040 -160 {lab=VCG}
N 1040 -160 1040 -200 {lab=VCG}
N 1040 -200 1100 -200 {lab=VCG}
N 1100 -130 1100 -115 {lab=VH3}
N 1100 -115 1100 -100 {lab=VH3}
N 1060 -70 1040 -70 {lab=VH3}
N 1040 -70 1040 -115 {lab=VH3}
N 1040 -115 1100 -115 {lab=VH3}
N 1420 -310 1420 -300 {lab=PD0}
N 1420 -300 1420 -280 {lab=PD0}
N 1380 -340 1360 -340 {lab=PD0}
N 1360 -340 1360 -300 {lab=PD0}
N 1360 -300 1420 -300 {lab=PD0}
N 1420 -220 1420 -210 {lab=PC}
N 1420 -210 1420 -160 {lab=PC}
N 1420 -160 1420 -100 {lab=PC}
N 1380 -250 1360 -250 {lab=PC}
N 1360 -250 1360 -210 {lab=PC}
N 1360 -210 1420 -210 {lab=PC}
N 1420 -160 1800 -160 {lab=PC}
C {iopin.sym} -2000 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -2000 100 2 0 {name=p2 lab=VSS}
C {ipin.sym} -2000 -205 0 0 {name=p3 lab=EN}
C {opin.sym} 1800 -250 0 0 {name=p4 lab=VG}
C {opin.sym} 1800 -205 0 0 {name=p5 lab=PB}
C {opin.sym} 1800 -160 0 0 {name=p6 lab=PC}
C {lab_pin.sym} -1780 -205 0 1 {name=l1 lab=ENB}
C {lab_wire.sym} -1330 -295 0 0 {name=l2 lab=NST}
C {lab_wire.sym} -1480 -205 0 0 {name=l3 lab=NST1}
C {lab_wire.sym} -1180 -205 0 0 {name=l4 lab=NST2}
C {lab_pin.sym} -1540 -205 0 0 {name=l5 lab=SG}
C {lab_pin.sym} -1240 -205 0 0 {name=l6 lab=SG}
C {lab_wire.sym} -780 -115 0 0 {name=l7 lab=SG}
C {lab_wire.sym} -880 -295 0 0 {name=l8 lab=M4}
C {lab_wire.sym} 120 -295 0 0 {name=l9 lab=M1}
C {lab_wire.sym} 120 -205 0 0 {name=l10 lab=PB}
C {lab_wire.sym} 120 -115 0 0 {name=l11 lab=DL}
C {lab_wire.sym} 120 -25 0 0 {name=l12 lab=VB}
C {lab_wire.sym} 820 -295 0 0 {name=l13 lab=M2}
C {lab_wire.sym} 820 -205 0 0 {name=l14 lab=VG}
C {lab_wire.sym} 1100 -250 0 0 {name=l15 lab=VCG}
C {lab_wire.sym} 1100 -115 0 0 {name=l16 lab=VH3}
C {lab_wire.sym} 1420 -300 0 0 {name=l17 lab=PD0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1900 -250 0 0 {name=MIP model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1880 -250 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 -160 0 0 {name=MIN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1880 -160 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -250 0 0 {name=MEN_PB model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -250 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -520 -250 0 0 {name=l23 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -340 0 0 {name=MSW model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1480 -340 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -1520 -340 0 0 {name=l25 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -250 0 0 {name=MST_0 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1480 -250 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -160 0 0 {name=MST_1 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1480 -160 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -1480 -130 0 1 {name=l28 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -250 0 0 {name=MSC_0 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1180 -250 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -160 0 0 {name=MSC_1 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1180 -160 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -1180 -130 0 1 {name=l31 lab=VCG}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -340 0 0 {name=MP4 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -340 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -920 -340 0 0 {name=l33 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -250 0 0 {name=MC4 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -250 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -920 -250 0 0 {name=l35 lab=PC}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -70 0 0 {name=MLK model=sg13_lv_nmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -70 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -70 0 0 {name=MARM model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -680 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -720 -70 0 0 {name=l38 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -340 0 0 {name=MP1_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -340 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -320 -340 0 0 {name=l40 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MC1_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -250 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -320 -250 0 0 {name=l42 lab=PC}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -70 0 0 {name=MLV_0 model=sg13_lv_nmos w=0.3u l=5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -320 -70 0 0 {name=l44 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -340 0 0 {name=MP1_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -340 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -160 -340 0 0 {name=l46 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -250 0 0 {name=MC1_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -250 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -160 -250 0 0 {name=l48 lab=PC}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -70 0 0 {name=MLV_1 model=sg13_lv_nmos w=0.3u l=5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 -70 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -160 -70 0 0 {name=l50 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -340 0 0 {name=MP1_2 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 -340 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 0 -340 0 0 {name=l52 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -250 0 0 {name=MC1_2 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 -250 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 0 -250 0 0 {name=l54 lab=PC}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -70 0 0 {name=MLV_2 model=sg13_lv_nmos w=0.3u l=5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 -70 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 0 -70 0 0 {name=l56 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -340 0 0 {name=MP1_3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -340 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 160 -340 0 0 {name=l58 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -250 0 0 {name=MC1_3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -250 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 160 -250 0 0 {name=l60 lab=PC}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -70 0 0 {name=MLV_3 model=sg13_lv_nmos w=0.3u l=5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -70 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 160 -70 0 0 {name=l62 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -160 0 0 {name=MCAS model=sg13_lv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 -160 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -80 -160 0 0 {name=l64 lab=VCG}
C {sg13g2_pr/rppd.sym} -40 20 0 0 {name=R1 model=rppd w=0.5u l=96u b=199 m=1 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -340 0 0 {name=MP2_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -340 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 -340 0 0 {name=l66 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MC2_0 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -250 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l68 lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -340 0 0 {name=MP2_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -340 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 540 -340 0 0 {name=l70 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -250 0 0 {name=MC2_1 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -250 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 540 -250 0 0 {name=l72 lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -340 0 0 {name=MP2_2 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -340 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 700 -340 0 0 {name=l74 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -250 0 0 {name=MC2_2 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -250 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 700 -250 0 0 {name=l76 lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=MP2_3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -340 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 860 -340 0 0 {name=l78 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=MC2_3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -250 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 860 -250 0 0 {name=l80 lab=PC}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -70 0 0 {name=MHV model=sg13_hv_nmos w=40u l=0.5u ng=1 m=1 spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -70 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -70 0 0 {name=MEN_VG model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 -70 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 800 -70 0 0 {name=l83 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -340 0 0 {name=MP3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -340 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1060 -340 0 0 {name=l85 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -160 0 0 {name=MLC model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -160 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -70 0 0 {name=MHC model=sg13_hv_nmos w=10u l=0.5u ng=1 m=1 spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -70 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=MPD0 model=sg13_lv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -340 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MPD model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -250 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -70 0 0 {name=MNP model=sg13_hv_nmos w=10u l=0.5u ng=1 m=1 spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -70 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1380 -70 0 0 {name=l91 lab=VG}
