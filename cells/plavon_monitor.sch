v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_monitor: supply monitor, BIASOK = IBOK and VDD above VOK} -900 -620 0 0 0.4 0.4 {}
T {PTAT gate level VGT} -900 -560 0 0 0.3 0.3 {}
T {sense stack: VDD above VGT + VSG} -520 -560 0 0 0.3 0.3 {}
T {regenerating inverter} -200 -560 0 0 0.3 0.3 {}
T {IBOK and not MONB} 260 -320 0 0 0.3 0.3 {}
T {about IB/100 from the PB mirror} -780 -470 0 0 0.2 0.2 {}
T {dense side of the PTAT pair,
in weak inversion at IB/100} -1000 160 0 0 0.2 0.2 {}
T {CG holds G1 while MN2's gate
couples a dip of VGT onto it} -1100 230 0 0 0.2 0.2 {}
T {follower, 1800 times less dense than MN1:
VGT = n VT ln 1800 less its body effect,
rising with temperature} -640 20 0 0 0.2 0.2 {}
T {IB/100 from VG, the follower's current} -640 300 0 0 0.2 0.2 {}
T {380 fF hold VGT within about 30 mV while the
sense stack's channel couples a falling VDD onto it} -540 180 0 0 0.2 0.2 {}
T {MSEN: thick oxide for the highest threshold;
VSG at IB/10 rises with process and falls with
temperature, which the PTAT VGT offsets in part;
5 x 4 um long: longer spreads less over corners,
shorter couples less charge onto VGT and S} -380 -470 0 0 0.2 0.2 {}
T {IB/10 in two stacked units, so that the
upper one takes the drain voltage and the
current stays near IB/10 with S at VDD; VOK
is where MSEN can no longer carry it} -380 330 0 0 0.2 0.2 {}
T {MHY adds IB/33 while MONB is high, so VOK
rises by the hysteresis; MHSW switches it
from below, so that closing it puts no charge
onto S, which collapsed the simulator's step} -260 140 0 0 0.2 0.2 {}
T {MSS: IB/2 limits MONB's rise, which at full
strength collapsed the simulator's time step;
MIP: PMOS input referenced to VDD, so MONB
rises once S falls a VSG below VDD, during
a drop, not after it} -80 -540 0 0 0.2 0.2 {}
T {IB/20 pull-down: MONB falls fast enough that the
NOR and its buffer do not sit at mid-rail, which lost
the simulator's time step, and MIP's leakage at
ff, 70 C with S near VDD stays well below it} -80 -140 0 0 0.2 0.2 {}
N -900 -500 -800 -500 {lab=VDD}
N -800 -500 -660 -500 {lab=VDD}
N -660 -500 -400 -500 {lab=VDD}
N -400 -500 -100 -500 {lab=VDD}
N -100 -500 -100 -470 {lab=VDD}
N -100 -410 -100 -370 {lab=TOPM}
N -900 400 -800 400 {lab=VSS}
N -800 400 -660 400 {lab=VSS}
N -660 400 -560 400 {lab=VSS}
N -560 400 -400 400 {lab=VSS}
N -400 400 -280 400 {lab=VSS}
N -280 400 -100 400 {lab=VSS}
N -800 -500 -800 -470 {lab=VDD}
N -800 -410 -800 40 {lab=G1}
N -800 40 -800 70 {lab=G1}
N -840 100 -860 100 {lab=G1}
N -860 100 -860 40 {lab=G1}
N -860 40 -800 40 {lab=G1}
N -860 40 -960 40 {lab=G1}
N -960 40 -960 70 {lab=G1}
N -960 130 -960 400 {lab=VSS}
N -960 400 -900 400 {lab=VSS}
N -800 40 -720 40 {lab=G1}
N -720 40 -720 100 {lab=G1}
N -720 100 -700 100 {lab=G1}
N -800 130 -800 400 {lab=VSS}
N -660 -500 -660 70 {lab=VDD}
N -660 130 -660 180 {lab=VGT}
N -660 180 -660 220 {lab=VGT}
N -660 180 -560 180 {lab=VGT}
N -560 180 -560 220 {lab=VGT}
N -660 280 -660 400 {lab=VSS}
N -560 280 -560 400 {lab=VSS}
N -560 180 -480 180 {lab=VGT}
N -480 180 -480 -120 {lab=VGT}
N -480 -120 -460 -120 {lab=VGT}
N -400 -500 -400 -470 {lab=VDD}
N -400 -410 -400 -390 {lab=MS1}
N -400 -330 -400 -310 {lab=MS2}
N -400 -250 -400 -230 {lab=MS3}
N -400 -170 -400 -150 {lab=MS4}
N -440 -440 -460 -440 {lab=VGT}
N -460 -440 -460 -360 {lab=VGT}
N -440 -360 -460 -360 {lab=VGT}
N -460 -360 -460 -280 {lab=VGT}
N -440 -280 -460 -280 {lab=VGT}
N -460 -280 -460 -200 {lab=VGT}
N -440 -200 -460 -200 {lab=VGT}
N -460 -200 -460 -120 {lab=VGT}
N -440 -120 -460 -120 {lab=VGT}
N -400 -90 -400 -60 {lab=S}
N -400 -60 -400 0 {lab=S}
N -400 0 -400 160 {lab=S}
N -400 220 -400 260 {lab=RM}
N -400 320 -400 400 {lab=VSS}
N -400 0 -280 0 {lab=S}
N -280 0 -280 70 {lab=S}
N -280 130 -280 220 {lab=HY}
N -280 280 -280 400 {lab=VSS}
N -400 -60 -200 -60 {lab=S}
N -200 -60 -200 -270 {lab=S}
N -200 -270 -160 -270 {lab=S}
N -140 -340 -160 -340 {lab=S}
N -160 -340 -160 -270 {lab=S}
N -100 -310 -100 -270 {lab=MONB}
N -100 -270 -100 -230 {lab=MONB}
N -100 -170 -100 400 {lab=VSS}
N -100 -270 180 -270 {lab=MONB}
N 180 -270 180 -120 {lab=MONB}
N 20 200 60 200 {lab=IBOK}
N 140 200 200 200 {lab=IBOKB}
N 200 200 200 -80 {lab=IBOKB}
C {iopin.sym} -900 -500 2 0 {name=p1 lab=VDD}
C {iopin.sym} -900 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -300 0 0 {name=p3 lab=VG}
C {ipin.sym} -900 -250 0 0 {name=p4 lab=PB}
C {ipin.sym} 20 200 0 0 {name=p5 lab=IBOK}
C {lab_pin.sym} -900 -300 0 1 {name=l1 lab=VG}
C {lab_pin.sym} -900 -250 0 1 {name=l2 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -440 0 0 {name=MPA model=sg13_lv_pmos w=0.3u l=80u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -840 -440 0 0 {name=l3 lab=PB}
C {lab_pin.sym} -800 -440 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 100 0 0 {name=MN1 model=sg13_lv_nmos w=0.3u l=45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -800 100 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 100 0 0 {name=MN2 model=sg13_lv_nmos w=12u l=1u ng=1 m=1 spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -660 100 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 250 0 0 {name=MSK model=sg13_hv_nmos w=0.4u l=0.5u ng=1 m=1 spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -700 250 0 0 {name=l7 lab=VG}
C {lab_pin.sym} -660 250 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -560 250 0 0 {name=CD model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_wire.sym} -600 180 0 0 {name=l9 lab=VGT}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -440 0 0 {name=MSEN_0 model=sg13_hv_pmos w=0.3u l=4u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 -440 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -360 0 0 {name=MSEN_1 model=sg13_hv_pmos w=0.3u l=4u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 -360 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -280 0 0 {name=MSEN_2 model=sg13_hv_pmos w=0.3u l=4u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 -280 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -200 0 0 {name=MSEN_3 model=sg13_hv_pmos w=0.3u l=4u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 -200 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -120 0 0 {name=MSEN_4 model=sg13_hv_pmos w=0.3u l=4u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 -120 0 1 {name=l14 lab=VDD}
C {lab_wire.sym} -300 0 0 0 {name=l15 lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 190 0 0 {name=MR_1 model=sg13_hv_nmos w=8u l=0.5u ng=1 m=1 spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 190 0 0 {name=l16 lab=VG}
C {lab_pin.sym} -400 190 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 290 0 0 {name=MR_0 model=sg13_hv_nmos w=8u l=0.5u ng=1 m=1 spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -440 290 0 0 {name=l37 lab=VG}
C {lab_pin.sym} -400 290 0 1 {name=l38 lab=VSS}
C {lab_wire.sym} -400 240 0 0 {name=l39 lab=RM}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 250 0 0 {name=MHSW model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 250 0 0 {name=l18 lab=MONB}
C {lab_pin.sym} -280 100 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MHY model=sg13_hv_nmos w=1.2u l=0.5u ng=1 m=1 spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 100 0 0 {name=l20 lab=VG}
C {lab_pin.sym} -280 250 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -340 0 0 {name=MIP model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -100 -340 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -200 0 0 {name=MIS model=sg13_hv_nmos w=2u l=0.5u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 -200 0 0 {name=l22 lab=VG}
C {lab_pin.sym} -100 -200 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 40 -270 0 0 {name=l26 lab=MONB}
C {plavon_inv.sym} 100 200 0 0 {name=xIBN}
C {lab_pin.sym} 80 160 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 100 160 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 100 240 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -440 0 0 {name=MSS model=sg13_lv_pmos w=2u l=10u ng=1 m=1 spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -140 -440 0 0 {name=l23 lab=PB}
C {lab_pin.sym} -100 -440 0 1 {name=l35 lab=VDD}
C {lab_wire.sym} -100 -390 0 0 {name=l40 lab=TOPM}
C {lab_wire.sym} -760 40 0 0 {name=l33 lab=G1}
C {lab_wire.sym} -280 180 0 0 {name=l34 lab=HY}
C {lab_wire.sym} 170 200 0 0 {name=l36 lab=IBOKB}
C {sg13g2_pr/cap_cmim.sym} -960 100 0 0 {name=CG model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MOP0 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=MOP1 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -40 0 0 {name=MON0 model=sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1 spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -40 0 0 {name=MON1 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -240 0 0 {name=l41 lab=MONB}
C {lab_pin.sym} 300 -40 0 0 {name=l42 lab=MONB}
C {lab_pin.sym} 300 -160 0 0 {name=l43 lab=IBOKB}
C {lab_pin.sym} 400 -40 0 0 {name=l44 lab=IBOKB}
C {lab_pin.sym} 340 -240 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 340 -160 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 340 -40 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 440 -40 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 340 -270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 340 -10 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 440 -10 0 1 {name=l51 lab=VSS}
C {opin.sym} 800 -100 0 0 {name=p6 lab=BIASOK}
N 340 -210 340 -190 {lab=NOR1}
N 340 -130 340 -100 {lab=BOK}
N 340 -100 340 -70 {lab=BOK}
N 340 -100 440 -100 {lab=BOK}
N 440 -100 440 -70 {lab=BOK}
N 440 -100 540 -100 {lab=BOK}
N 620 -100 660 -100 {lab=BOKB}
N 740 -100 800 -100 {lab=BIASOK}
T {thick-oxide pull-downs, which leak least at ff, 70 C;
MON0 1.2 um wide, so that BIASOK falls within
a microsecond of MONB at 0.7 V, 0 C} 320 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 490 -100 0 0 {name=l52 lab=BOK}
C {lab_wire.sym} 640 -100 0 0 {name=l59 lab=BOKB}
C {plavon_inv.sym} 580 -100 0 0 {name=xB1}
C {lab_pin.sym} 560 -140 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 580 -140 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 580 -60 0 1 {name=l55 lab=VSS}
C {plavon_inv.sym} 700 -100 0 0 {name=xB2}
C {lab_pin.sym} 680 -140 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 700 -140 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 700 -60 0 1 {name=l58 lab=VSS}
T {output buffer: MONB falls at IB/100, so BOK
rises slowly; two inverters square it, as the
IBOK buffer does after SG} 560 -240 0 0 0.2 0.2 {}
