v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_bias: thin/thick-oxide reference, IB = VB/R} -2480 -560 0 0 0.4 0.4 {}
T {enable inverter} -2480 -330 0 0 0.25 0.25 {}
T {start-up} -2040 -500 0 0 0.3 0.3 {}
T {reference loop} -300 -500 0 0 0.3 0.3 {}
T {cascode gate: a replica of MCAS
on a replica of MHV, at IB/4} 1000 -500 0 0 0.25 0.25 {}
T {PMOS cascode gate: a unit diode
on a wide diode, at IB/4} 1340 -500 0 0 0.25 0.25 {}
T {no start-up current
while disabled} -1900 -350 0 0 0.2 0.2 {}
T {injects into VG
while SG is low} -2160 -260 0 0 0.2 0.2 {}
T {stacked, so its off-current
into VG stays in pA} -2200 -170 0 0 0.2 0.2 {}
T {also lifts VCG, so
that MCAS can conduct} -1600 -260 0 0 0.2 0.2 {}
T {stacked like MST} -1600 -170 0 0 0.2 0.2 {}
T {holds the mirror off, thick oxide:
the off-current of a thin one fed PB
beside MP1 (2 % of IB at ff, 70 C)} -560 -190 0 0 0.2 0.2 {}
T {MP1: mirror units, long for output resistance
MC1: cascode units, same density as MP1} -300 -460 0 0 0.2 0.2 {}
T {holds the follower drain at VG} -290 -180 0 0 0.2 0.2 {}
T {follower units, same as the comparator input} -300 -5 0 0 0.2 0.2 {}
T {R = 9.8 Mohm sets IB = VB/R: 175 rppd strips
and 4 of rhigh, whose -2300 ppm/K takes out
most of the period's rise with temperature} -330 30 0 0 0.2 0.2 {}
T {MP2: 1:1 with MP1
MC2: 1:1 with MC1} 400 -460 0 0 0.2 0.2 {}
T {wide thick oxide sets
VB near 0.2 V} 480 -20 0 0 0.2 0.2 {}
T {discharges VG} 860 0 0 0 0.2 0.2 {}
T {one unit, IB/4} 1160 -360 0 0 0.2 0.2 {}
T {cascode unit} 1160 -270 0 0 0.2 0.2 {}
T {MCAS over 4 at IB/4} 1160 -170 0 0 0.2 0.2 {}
T {MHV over 4 at IB/4} 1180 -40 0 0 0.2 0.2 {}
T {its VSG is the drop across
each MP, 0.1 to 0.3 V} 1480 -360 0 0 0.2 0.2 {}
T {unit density, so
PC + VSG(MC) = VDD - VSG(MPD0)} 1480 -270 0 0 0.2 0.2 {}
T {MHV over 4, IB/4} 1500 -40 0 0 0.2 0.2 {}
T {SG is pulled up by IB through cascodes on PC and down by MWK,
so it stays low, and the injectors on, until the loop carries its current} -2040 -480 0 0 0.2 0.2 {}
T {two double units, IB, so SG
stays high at ff with wcs passives} -1060 -360 0 0 0.2 0.2 {}
T {cascode units, no current
until PC is up} -1060 -270 0 0 0.2 0.2 {}
T {a few nA with PC near VDD,
far less once PC is up} -1270 0 0 0 0.2 0.2 {}
T {MOS capacitor, holds SG low
through a fast supply ramp} -1050 -90 0 0 0.2 0.2 {}
T {IBOK buffer} -830 -330 0 0 0.2 0.2 {}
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
N -2360 -400 -2360 -280 {lab=VDD}
N -1960 -400 -1960 -370 {lab=VDD}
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
N 100 100 660 100 {lab=VSS}
N 660 100 840 100 {lab=VSS}
N 840 100 1100 100 {lab=VSS}
N 1100 100 1420 100 {lab=VSS}
N -2360 -130 -2360 100 {lab=VSS}
N -40 50 -40 60 {lab=VR}
N -40 120 -40 140 {lab=VSS}
N 660 -40 660 100 {lab=VSS}
N 840 -40 840 100 {lab=VSS}
N 1100 -40 1100 100 {lab=VSS}
N 1420 -40 1420 100 {lab=VSS}
N -2480 -205 -2420 -205 {lab=EN}
N -2420 -250 -2420 -205 {lab=EN}
N -2420 -205 -2420 -160 {lab=EN}
N -2420 -250 -2400 -250 {lab=EN}
N -2420 -160 -2400 -160 {lab=EN}
N -2360 -220 -2360 -205 {lab=ENB}
N -2360 -205 -2360 -190 {lab=ENB}
N -2360 -205 -2260 -205 {lab=ENB}
N -1960 -310 -1960 -295 {lab=NST}
N -1960 -295 -1960 -280 {lab=NST}
N -1960 -295 -1660 -295 {lab=NST}
N -1660 -295 -1660 -280 {lab=NST}
N -1960 -220 -1960 -190 {lab=NST1}
N -1660 -220 -1660 -190 {lab=NST2}
N -2020 -250 -2000 -250 {lab=SG}
N -2020 -160 -2000 -160 {lab=SG}
N -2020 -250 -2020 -160 {lab=SG}
N -1720 -250 -1700 -250 {lab=SG}
N -1720 -160 -1700 -160 {lab=SG}
N -1720 -250 -1720 -160 {lab=SG}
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
N 1100 -310 1100 -295 {lab=M3}
N 1100 -295 1100 -280 {lab=M3}
N 1100 -220 1100 -200 {lab=VCG}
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
N -2480 -400 -2360 -400 {lab=VDD}
N -2360 -400 -1960 -400 {lab=VDD}
N -1960 -400 -1280 -400 {lab=VDD}
N -1280 -400 -1120 -400 {lab=VDD}
N -1120 -400 -840 -400 {lab=VDD}
N -840 -400 -720 -400 {lab=VDD}
N -720 -400 -480 -400 {lab=VDD}
N -2480 100 -2360 100 {lab=VSS}
N -2360 100 -1280 100 {lab=VSS}
N -1280 100 -1120 100 {lab=VSS}
N -1120 100 -1060 100 {lab=VSS}
N -1060 100 -840 100 {lab=VSS}
N -840 100 -720 100 {lab=VSS}
N -720 100 -100 100 {lab=VSS}
N -100 100 -100 140 {lab=VSS}
N -100 140 -40 140 {lab=VSS}
N -40 140 100 140 {lab=VSS}
N 100 140 100 100 {lab=VSS}
N -1280 -400 -1280 -370 {lab=VDD}
N -1120 -400 -1120 -370 {lab=VDD}
N -1280 -310 -1280 -295 {lab=MU}
N -1280 -295 -1280 -280 {lab=MU}
N -1120 -310 -1120 -295 {lab=MU}
N -1120 -295 -1120 -280 {lab=MU}
N -1280 -295 -1120 -295 {lab=MU}
N -1280 -220 -1280 -205 {lab=SG}
N -1120 -220 -1120 -205 {lab=SG}
N -1280 -205 -1120 -205 {lab=SG}
N -1280 -205 -1280 -115 {lab=SG}
N -1280 -115 -1280 -100 {lab=SG}
N -1280 -115 -1180 -115 {lab=SG}
N -1180 -115 -1180 -70 {lab=SG}
N -1180 -70 -1160 -70 {lab=SG}
N -1280 -40 -1280 100 {lab=VSS}
N -1120 -40 -1120 100 {lab=VSS}
N -1120 -115 -1120 -100 {lab=VSS}
N -1120 -115 -1060 -115 {lab=VSS}
N -1060 -115 -1060 100 {lab=VSS}
N -1120 -205 -880 -205 {lab=SG}
N -880 -250 -880 -205 {lab=SG}
N -880 -205 -880 -160 {lab=SG}
N -880 -250 -860 -250 {lab=SG}
N -880 -160 -860 -160 {lab=SG}
N -840 -400 -840 -280 {lab=VDD}
N -840 -130 -840 100 {lab=VSS}
N -840 -220 -840 -205 {lab=OKB}
N -840 -205 -840 -190 {lab=OKB}
N -840 -205 -760 -205 {lab=OKB}
N -760 -250 -760 -205 {lab=OKB}
N -760 -205 -760 -160 {lab=OKB}
N -760 -250 -740 -250 {lab=OKB}
N -760 -160 -740 -160 {lab=OKB}
N -720 -400 -720 -280 {lab=VDD}
N -720 -130 -720 100 {lab=VSS}
N -720 -220 -720 -205 {lab=IBOK}
N -720 -205 -720 -190 {lab=IBOK}
N -720 -205 -660 -205 {lab=IBOK}
C {iopin.sym} -2480 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -2480 100 2 0 {name=p2 lab=VSS}
C {ipin.sym} -2480 -205 0 0 {name=p3 lab=EN}
C {opin.sym} 1800 -250 0 0 {name=p4 lab=VG}
C {opin.sym} 1800 -205 0 0 {name=p5 lab=PB}
C {opin.sym} 1800 -160 0 0 {name=p6 lab=PC}
C {opin.sym} 1800 -115 0 0 {name=p7 lab=IBOK}
C {opin.sym} 1800 -70 0 0 {name=p8 lab=BIASOK}
C {lab_pin.sym} -2260 -205 0 1 {name=l1 lab=ENB}
C {lab_wire.sym} -1810 -295 0 0 {name=l2 lab=NST}
C {lab_wire.sym} -1960 -205 0 0 {name=l3 lab=NST1}
C {lab_wire.sym} -1660 -205 0 0 {name=l4 lab=NST2}
C {lab_pin.sym} -2020 -205 0 0 {name=l5 lab=SG}
C {lab_pin.sym} -1720 -205 0 0 {name=l6 lab=SG}
C {lab_wire.sym} 120 -295 0 0 {name=l9 lab=M1}
C {lab_wire.sym} 120 -205 0 0 {name=l10 lab=PB}
C {lab_wire.sym} 120 -115 0 0 {name=l11 lab=DL}
C {lab_wire.sym} 120 -25 0 0 {name=l12 lab=VB}
C {lab_wire.sym} 820 -295 0 0 {name=l13 lab=M2}
C {lab_wire.sym} 820 -205 0 0 {name=l14 lab=VG}
C {lab_wire.sym} 1100 -210 0 0 {name=l15 lab=VCG}
C {lab_wire.sym} 1100 -295 0 0 {name=l18 lab=M3}
C {lab_wire.sym} 1100 -115 0 0 {name=l16 lab=VH3}
C {lab_wire.sym} 1420 -300 0 0 {name=l17 lab=PD0}
C {sg13g2_pr/sg13_lv_pmos.sym} -2380 -250 0 0 {name=MIP model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2360 -250 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -2380 -160 0 0 {name=MIN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2360 -160 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -250 0 0 {name=MEN_PB model=sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -250 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -520 -250 0 0 {name=l23 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1980 -340 0 0 {name=MSW model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1960 -340 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -2000 -340 0 0 {name=l25 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1980 -250 0 0 {name=MST_0 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1960 -250 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1980 -160 0 0 {name=MST_1 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1960 -160 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -1960 -130 0 1 {name=l28 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} -1680 -250 0 0 {name=MSC_0 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1660 -250 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1680 -160 0 0 {name=MSC_1 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1660 -160 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -1660 -130 0 1 {name=l31 lab=VCG}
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
C {sg13g2_pr/rppd.sym} -40 20 0 0 {name=R1 model=rppd w=0.5u l=96u b=174 m=1 body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -40 90 0 0 {name=R2 model=rhigh w=0.5u l=96u b=3 m=1 body=VSS spiceprefix=X}
C {lab_wire.sym} -40 55 0 0 {name=lR lab=VR}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -340 0 0 {name=MUP_0 model=sg13_lv_pmos w=2u l=10u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1280 -340 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} -1320 -340 0 0 {name=l101 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -250 0 0 {name=MUC_0 model=sg13_lv_pmos w=2u l=10u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1280 -250 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} -1320 -250 0 0 {name=l103 lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -340 0 0 {name=MUP_1 model=sg13_lv_pmos w=2u l=10u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1120 -340 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} -1160 -340 0 0 {name=l105 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -250 0 0 {name=MUC_1 model=sg13_lv_pmos w=2u l=10u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1120 -250 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} -1160 -250 0 0 {name=l107 lab=PC}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -70 0 0 {name=MWK model=sg13_hv_nmos w=0.3u l=200u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1280 -70 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} -1320 -70 0 0 {name=l109 lab=PC}
C {sg13g2_pr/sg13_hv_nmos.sym} -1140 -70 0 0 {name=MSGC model=sg13_hv_nmos w=8u l=8u ng=1 m=1 spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1120 -70 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -70 0 0 {name=MARM model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 -100 0 1 {name=l300 lab=SG}
C {lab_pin.sym} -1020 -70 0 0 {name=l301 lab=ENB}
C {lab_pin.sym} -980 -40 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} -980 -70 0 1 {name=l303 lab=VSS}
T {SG low at once
while disabled} -960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -250 0 0 {name=MOKP1 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -840 -250 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -160 0 0 {name=MOKN1 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -840 -160 0 1 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -250 0 0 {name=MOKP2 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -720 -250 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -160 0 0 {name=MOKN2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -720 -160 0 1 {name=l115 lab=VSS}
C {lab_wire.sym} -1200 -295 0 0 {name=l116 lab=MU}
C {lab_wire.sym} -1000 -205 0 0 {name=l117 lab=SG}
C {lab_wire.sym} -800 -205 0 0 {name=l118 lab=OKB}
C {lab_pin.sym} -660 -205 0 1 {name=l119 lab=IBOK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -250 0 0 {name=MC3 model=sg13_lv_pmos w=1u l=10u ng=1 m=1 spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -250 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1060 -250 0 0 {name=l121 lab=PC}
T {supply monitor: BIASOK is IBOK gated by VDD above VOK, after the
start-up sense, so it never pulls SG; off with EN through VG and PB} -1000 200 0 0 0.25 0.25 {}
C {plavon_monitor.sym} -800 320 0 0 {name=xMON}
C {lab_pin.sym} -800 250 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} -800 390 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} -880 300 0 0 {name=l202 lab=VG}
C {lab_pin.sym} -880 320 0 0 {name=l203 lab=PB}
C {lab_pin.sym} -880 340 0 0 {name=l204 lab=IBOK}
C {lab_pin.sym} -720 320 0 1 {name=l205 lab=BIASOK}
