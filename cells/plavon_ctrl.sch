v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plavon_ctrl: reset and share one-shots, toggle flip-flop, enable} -1700 -1120 0 0 0.4 0.4 {}
T {Every gate's pull-up runs through a starved source on PS at IB/4 a unit, so a slow input draws at most that current.
Pull-downs are thick oxide for fA off-current. Supplies and PS are joined by label.} -1700 -1070 0 0 0.25 0.25 {}
T {starving bias} -1700 -980 0 0 0.3 0.3 {}
T {PS is forced on once stopped, so that the logic holds its state at full strength.
It follows RUN, not EN, so that the last high phase after EN falls keeps its normal one-shot timing.} -1700 -630 0 0 0.2 0.2 {}
T {disconnects the PS diode while stopped} -1490 -925 0 0 0.2 0.2 {}
T {diode that every starving source mirrors} -1490 -835 0 0 0.2 0.2 {}
T {MHV over 4, IB/4} -1700 -690 0 0 0.2 0.2 {}
T {PS to ground while stopped} -1330 -700 0 0 0.2 0.2 {}
T {run request, held until CLK has fallen} -1200 -980 0 0 0.3 0.3 {}
T {RUN must rise before the bias, and so PS, exists:
not starved, long for the slow RUNB edge} -860 -930 0 0 0.2 0.2 {}
T {held reset, a NAND of RUN and IBOK: it follows RUN rather than RUNB,
so it rises only once RUN has shut the one-shot pull-downs and cannot clock
the flip-flop on its way in, and it is held while the bias is not up.
Not starved, like the RUN driver.} -320 -730 0 0 0.2 0.2 {}
T {comparator edge and reset, stretched by its own delay} -1700 -600 0 0 0.3 0.3 {}
T {The reset path runs at 4 IB a gate (16 units), so its delay, and the move of that delay with VDD, stays small.
The one-shots are held off while disabled, when every starving source is fully on.} -1200 -170 0 0 0.2 0.2 {}
T {CMP to a rail while
the comparator is off} -1700 -520 0 0 0.2 0.2 {}
T {re-arms CMP during reset,
past the IB-limited pull-up} -1370 -560 0 0 0.2 0.2 {}
T {empties N during the trip} -850 -340 0 0 0.2 0.2 {}
T {no trip while disabled} -850 -250 0 0 0.2 0.2 {}
T {charge share pulse after reset} -240 -300 0 0 0.3 0.3 {}
T {empties M during reset} 40 -50 0 0 0.2 0.2 {}
T {the held reset of a disabled
block clocks nothing} 40 40 0 0 0.2 0.2 {}
T {M falls only once RST is fully up,
so the re-arm cannot cut the reset short} -240 -260 0 0 0.2 0.2 {}
T {toggle flip-flop, clocked by MLOW rather than RST because MLOW stays high
for the whole share pulse, far longer than the shortest reset} -1500 80 0 0 0.3 0.3 {}
T {long, slow input edge} -460 420 0 0 0.2 0.2 {}
T {drives a cell input and 20 fF} -280 420 0 0 0.2 0.2 {}
T {M is emptied while the bias is not up, so MLOW is already high when the
flip-flop's clear lets go and the first CLK edge follows a full ramp} 260 230 0 0 0.2 0.2 {}
T {not starved, like
the RUN driver} 470 20 0 0 0.2 0.2 {}
T {empties M while
IBOK is low} 600 130 0 0 0.2 0.2 {}
T {IBOK low clears the flip-flop, so the first CLK edge comes after a full ramp} -1440 700 0 0 0.2 0.2 {}
N -1580 -870 -1580 -840 {lab=PSD}
N -1580 -780 -1580 -770 {lab=PS}
N -1580 -770 -1580 -755 {lab=PS}
N -1580 -755 -1580 -740 {lab=PS}
N -1620 -810 -1640 -810 {lab=PS}
N -1640 -810 -1640 -770 {lab=PS}
N -1640 -770 -1580 -770 {lab=PS}
N -1580 -755 -1420 -755 {lab=PS}
N -1420 -755 -1420 -740 {lab=PS}
N -1420 -755 -1340 -755 {lab=PS}
N -1200 -780 -1060 -780 {lab=EN}
N -940 -760 -860 -760 {lab=RUNB}
N -860 -810 -860 -760 {lab=RUNB}
N -860 -760 -860 -710 {lab=RUNB}
N -860 -810 -820 -810 {lab=RUNB}
N -860 -710 -820 -710 {lab=RUNB}
N -1000 -840 -1000 -820 {}
N -780 -780 -780 -760 {lab=RUN}
N -780 -760 -780 -740 {lab=RUN}
N -780 -760 -660 -760 {lab=RUN}
N -660 -810 -660 -760 {lab=RUN}
N -660 -760 -660 -710 {lab=RUN}
N -660 -810 -620 -810 {lab=RUN}
N -660 -710 -620 -710 {lab=RUN}
N -580 -780 -580 -760 {lab=RUNL}
N -580 -760 -580 -740 {lab=RUNL}
N -580 -760 -400 -760 {lab=RUNL}
N -400 -780 -400 -760 {lab=RUNL}
N -400 -760 -340 -760 {lab=RUNL}
N -580 -680 -580 -665 {lab=GRL_X}
N -580 -665 -580 -650 {lab=GRL_X}
N -1700 -400 -1540 -400 {lab=CMP}
N -1540 -400 -1380 -400 {lab=CMP}
N -1380 -400 -1260 -400 {lab=CMP}
N -1540 -440 -1540 -400 {lab=CMP}
N -1380 -440 -1380 -400 {lab=CMP}
N -1200 -480 -1200 -460 {}
N -1040 -500 -1040 -475 {}
N -1040 -475 -1180 -475 {}
N -1180 -475 -1180 -460 {}
N -1140 -400 -1000 -400 {lab=TRIP}
N -1000 -400 -1000 -330 {lab=TRIP}
N -1000 -330 -960 -330 {lab=TRIP}
N -920 -440 -920 -400 {lab=N}
N -920 -400 -920 -360 {lab=N}
N -920 -400 -860 -400 {lab=N}
N -920 -300 -920 -270 {lab=NR}
N -800 -480 -800 -460 {}
N -640 -500 -640 -475 {}
N -640 -475 -780 -475 {}
N -780 -475 -780 -460 {}
N -740 -400 -580 -400 {lab=STRETCH}
N -520 -480 -520 -460 {}
N -460 -400 -380 -400 {lab=RSTB}
N -340 -480 -340 -440 {}
N -300 -400 -200 -400 {lab=RST}
N -200 -400 -100 -400 {lab=RST}
N -200 -400 -200 -40 {lab=RST}
N -200 -40 -80 -40 {lab=RST}
N -40 -10 -40 20 {lab=MR}
N -40 -150 -40 -100 {lab=M}
N -40 -100 -40 -70 {lab=M}
N -40 -100 40 -100 {lab=M}
N 100 -180 100 -160 {}
N 240 -200 240 -175 {}
N 240 -175 120 -175 {}
N 120 -175 120 -160 {}
N 160 -100 340 -100 {lab=MLOW}
N 380 -180 380 -140 {}
N 420 -100 460 -100 {lab=MHIGH}
N 460 -100 460 -80 {lab=MHIGH}
N 460 -80 500 -80 {lab=MHIGH}
N 560 -180 560 -160 {}
N 620 -100 720 -100 {lab=SW}
N -1300 220 -1300 240 {}
N -1300 520 -1300 540 {}
N -1000 220 -1000 240 {}
N -1000 520 -1000 540 {}
N -700 220 -700 240 {}
N -700 520 -700 540 {}
N -1240 300 -1220 300 {lab=F1}
N -1220 300 -1220 400 {lab=F1}
N -1220 400 -1440 400 {lab=F1}
N -1440 400 -1440 640 {lab=F1}
N -1440 640 -1360 640 {lab=F1}
N -1240 600 -1120 600 {lab=F2}
N -1120 600 -1120 340 {lab=F2}
N -1120 340 -1060 340 {lab=F2}
N -940 300 -920 300 {lab=F3}
N -920 300 -920 400 {lab=F3}
N -920 400 -1100 400 {lab=F3}
N -1100 400 -1100 640 {lab=F3}
N -1100 640 -1060 640 {lab=F3}
N -640 300 -620 300 {lab=Q}
N -620 300 -620 400 {lab=Q}
N -620 400 -820 400 {lab=Q}
N -820 400 -820 640 {lab=Q}
N -820 640 -760 640 {lab=Q}
N -620 300 -460 300 {lab=Q}
N -460 250 -460 300 {lab=Q}
N -460 300 -460 350 {lab=Q}
N -460 250 -440 250 {lab=Q}
N -460 350 -440 350 {lab=Q}
N -400 280 -400 300 {lab=CLKB}
N -400 300 -400 320 {lab=CLKB}
N -400 300 -300 300 {lab=CLKB}
N -300 250 -300 300 {lab=CLKB}
N -300 300 -300 350 {lab=CLKB}
N -300 250 -280 250 {lab=CLKB}
N -300 350 -280 350 {lab=CLKB}
N -240 280 -240 300 {lab=CLK}
N -240 300 -240 320 {lab=CLK}
N -240 300 -100 300 {lab=CLK}
N 260 105 320 105 {lab=IBOK}
N 320 60 320 105 {lab=IBOK}
N 320 105 320 150 {lab=IBOK}
N 320 60 340 60 {lab=IBOK}
N 320 150 340 150 {lab=IBOK}
N 380 90 380 105 {lab=OKN}
N 380 105 380 120 {lab=OKN}
N 380 105 480 105 {lab=OKN}
N 480 105 480 150 {lab=OKN}
N 480 150 500 150 {lab=OKN}
N 540 80 540 120 {lab=M}
C {iopin.sym} -1700 -1020 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1500 -1020 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -780 0 0 {name=p3 lab=EN}
C {ipin.sym} -1700 -710 0 0 {name=p4 lab=VG}
C {iopin.sym} -1700 -400 2 0 {name=p5 lab=CMP}
C {opin.sym} -100 -400 0 0 {name=p6 lab=RST}
C {opin.sym} 720 -100 0 0 {name=p7 lab=SW}
C {opin.sym} -100 300 0 0 {name=p8 lab=CLK}
C {opin.sym} -780 -640 0 0 {name=p9 lab=RUN}
C {ipin.sym} 260 105 0 0 {name=p10 lab=IBOK}
C {lab_pin.sym} -1340 -755 0 1 {name=l1 lab=PS}
C {lab_wire.sym} -1580 -855 0 0 {name=l2 lab=PSD}
C {lab_wire.sym} -900 -760 0 0 {name=l3 lab=RUNB}
C {lab_wire.sym} -720 -760 0 0 {name=l19 lab=RUN}
C {lab_pin.sym} -340 -760 0 1 {name=l4 lab=RUNL}
C {lab_wire.sym} -1060 -400 0 0 {name=l5 lab=TRIP}
C {lab_wire.sym} -890 -400 0 0 {name=l6 lab=N}
C {lab_wire.sym} -660 -400 0 0 {name=l7 lab=STRETCH}
C {lab_wire.sym} -420 -400 0 0 {name=l8 lab=RSTB}
C {lab_wire.sym} 0 -100 0 0 {name=l9 lab=M}
C {lab_wire.sym} 250 -100 0 0 {name=l10 lab=MLOW}
C {lab_wire.sym} 440 -100 0 0 {name=l11 lab=MHIGH}
C {lab_wire.sym} -40 5 0 0 {name=l12 lab=MR}
C {lab_wire.sym} -920 -285 0 0 {name=l13 lab=NR}
C {lab_wire.sym} -1330 400 0 0 {name=l14 lab=F1}
C {lab_wire.sym} -1180 600 0 0 {name=l15 lab=F2}
C {lab_wire.sym} -1000 400 0 0 {name=l16 lab=F3}
C {lab_wire.sym} -540 300 0 0 {name=l17 lab=Q}
C {lab_wire.sym} -350 300 0 0 {name=l18 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -900 0 0 {name=MPSW model=sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1580 -900 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -1580 -930 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -1620 -900 0 0 {name=l22 lab=RUNB}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -810 0 0 {name=MPSD model=sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1580 -810 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -710 0 0 {name=MNSK model=sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1580 -710 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -1580 -680 0 1 {name=l25 lab=VSS}
N -1700 -710 -1620 -710 {lab=VG}
C {sg13g2_pr/sg13_hv_nmos.sym} -1440 -710 0 0 {name=MFRC model=sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1420 -710 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -1420 -680 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -1460 -710 0 0 {name=l28 lab=RUNB}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -810 0 0 {name=GRU_P model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -780 -810 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -780 -840 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -710 0 0 {name=GRU_N model=sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -780 -710 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -780 -680 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -810 0 0 {name=GRL_P0 model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -810 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -580 -840 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -710 0 0 {name=GRL_N0 model=sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -710 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -470 0 0 {name=MCD model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1540 -470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -1540 -500 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -1580 -470 0 0 {name=l39 lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -470 0 0 {name=MCR model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -470 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -1380 -500 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -1420 -470 0 0 {name=l42 lab=M}
C {sg13g2_pr/sg13_hv_nmos.sym} -940 -330 0 0 {name=MDN model=sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -920 -330 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -940 -240 0 0 {name=MDNR model=sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -920 -240 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -920 -210 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -960 -240 0 0 {name=l46 lab=RUN}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -40 0 0 {name=MDM model=sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 -40 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 50 0 0 {name=MDMR model=sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -40 50 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -40 80 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -80 50 0 0 {name=l50 lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 250 0 0 {name=MB1P model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 250 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} -400 220 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 350 0 0 {name=MB1N model=sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 350 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} -400 380 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 250 0 0 {name=MB2P model=sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 250 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -240 220 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 350 0 0 {name=MB2N model=sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -240 350 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} -240 380 0 1 {name=l58 lab=VSS}
C {plavon_nor2.sym} -1000 -760 0 0 {name=xGRN}
C {lab_pin.sym} -1020 -820 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} -1000 -700 0 1 {name=l60 lab=VSS}
C {plavon_source4.sym} -1000 -880 0 0 {name=xGRN_S}
C {lab_pin.sym} -1000 -920 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -1040 -880 0 0 {name=l62 lab=PS}
C {lab_pin.sym} -1060 -740 0 0 {name=l63 lab=Q}
C {plavon_schmitt.sym} -1200 -400 0 0 {name=xS1}
C {lab_pin.sym} -1220 -460 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -1200 -340 0 1 {name=l65 lab=VSS}
C {plavon_source16.sym} -1200 -520 0 0 {name=xS1_S}
C {lab_pin.sym} -1200 -560 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} -1240 -520 0 0 {name=l67 lab=PS}
C {plavon_source32.sym} -1040 -540 0 0 {name=xS1_F}
C {lab_pin.sym} -1040 -580 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} -1080 -540 0 0 {name=l69 lab=PS}
C {plavon_source16.sym} -920 -480 0 0 {name=xMCN}
C {lab_pin.sym} -920 -520 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -960 -480 0 0 {name=l71 lab=PS}
C {plavon_schmitt.sym} -800 -400 0 0 {name=xS2}
C {lab_pin.sym} -820 -460 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -800 -340 0 1 {name=l73 lab=VSS}
C {plavon_source16.sym} -800 -520 0 0 {name=xS2_S}
C {lab_pin.sym} -800 -560 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -840 -520 0 0 {name=l75 lab=PS}
C {plavon_source32.sym} -640 -540 0 0 {name=xS2_F}
C {lab_pin.sym} -640 -580 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} -680 -540 0 0 {name=l77 lab=PS}
C {plavon_nor3.sym} -520 -400 0 0 {name=xGRB}
C {lab_pin.sym} -540 -460 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} -520 -340 0 1 {name=l79 lab=VSS}
C {plavon_source16.sym} -520 -520 0 0 {name=xGRB_S}
C {lab_pin.sym} -520 -560 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} -560 -520 0 0 {name=l81 lab=PS}
C {lab_pin.sym} -580 -440 0 0 {name=l82 lab=TRIP}
C {lab_pin.sym} -580 -360 0 0 {name=l83 lab=RUNL}
C {plavon_inv.sym} -340 -400 0 0 {name=xGRS}
C {lab_pin.sym} -360 -440 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} -340 -360 0 1 {name=l85 lab=VSS}
C {plavon_source64.sym} -340 -520 0 0 {name=xGRS_S}
C {lab_pin.sym} -340 -560 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} -380 -520 0 0 {name=l87 lab=PS}
C {plavon_source1.sym} -40 -190 0 0 {name=xMCM}
C {lab_pin.sym} -40 -230 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} -80 -190 0 0 {name=l89 lab=PS}
C {plavon_schmitt.sym} 100 -100 0 0 {name=xS3}
C {lab_pin.sym} 80 -160 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 100 -40 0 1 {name=l91 lab=VSS}
C {plavon_source4.sym} 100 -220 0 0 {name=xS3_S}
C {lab_pin.sym} 100 -260 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 60 -220 0 0 {name=l93 lab=PS}
C {plavon_source8.sym} 240 -240 0 0 {name=xS3_F}
C {lab_pin.sym} 240 -280 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 200 -240 0 0 {name=l95 lab=PS}
C {plavon_inv.sym} 380 -100 0 0 {name=xGMH}
C {lab_pin.sym} 360 -140 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 380 -60 0 1 {name=l97 lab=VSS}
C {plavon_source4.sym} 380 -220 0 0 {name=xGMH_S}
C {lab_pin.sym} 380 -260 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 340 -220 0 0 {name=l99 lab=PS}
C {plavon_nor2.sym} 560 -100 0 0 {name=xGSW}
C {lab_pin.sym} 540 -160 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 560 -40 0 1 {name=l101 lab=VSS}
C {plavon_source16.sym} 560 -220 0 0 {name=xGSW_S}
C {lab_pin.sym} 560 -260 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 520 -220 0 0 {name=l103 lab=PS}
C {lab_pin.sym} 500 -120 0 0 {name=l104 lab=RST}
C {plavon_nand2.sym} -1300 300 0 0 {name=xF1}
C {lab_pin.sym} -1320 240 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -1300 360 0 1 {name=l106 lab=VSS}
C {plavon_source4.sym} -1300 180 0 0 {name=xF1_S}
C {lab_pin.sym} -1300 140 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} -1340 180 0 0 {name=l108 lab=PS}
C {lab_pin.sym} -1360 320 0 0 {name=l109 lab=F4}
C {lab_pin.sym} -1360 280 0 0 {name=l110 lab=F2}
C {plavon_nand3.sym} -1300 600 0 0 {name=xF2}
C {lab_pin.sym} -1320 540 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} -1300 660 0 1 {name=l112 lab=VSS}
C {plavon_source4.sym} -1300 480 0 0 {name=xF2_S}
C {lab_pin.sym} -1300 440 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -1340 480 0 0 {name=l114 lab=PS}
C {lab_pin.sym} -1360 600 0 0 {name=l115 lab=MLOW}
C {lab_pin.sym} -1360 560 0 0 {name=l200 lab=IBOK}
C {plavon_nand3.sym} -1000 300 0 0 {name=xF3}
C {lab_pin.sym} -1020 240 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} -1000 360 0 1 {name=l117 lab=VSS}
C {plavon_source4.sym} -1000 180 0 0 {name=xF3_S}
C {lab_pin.sym} -1000 140 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} -1040 180 0 0 {name=l119 lab=PS}
C {lab_pin.sym} -1060 300 0 0 {name=l120 lab=MLOW}
C {lab_pin.sym} -1060 260 0 0 {name=l121 lab=F4}
C {plavon_nand3.sym} -1000 600 0 0 {name=xF4}
C {lab_pin.sym} -1020 540 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} -1000 660 0 1 {name=l123 lab=VSS}
C {plavon_source4.sym} -1000 480 0 0 {name=xF4_S}
C {lab_pin.sym} -1000 440 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} -1040 480 0 0 {name=l125 lab=PS}
C {lab_pin.sym} -1060 600 0 0 {name=l126 lab=QB}
C {lab_pin.sym} -1060 560 0 0 {name=l201 lab=IBOK}
C {lab_pin.sym} -940 600 0 1 {name=l127 lab=F4}
C {plavon_nand2.sym} -700 300 0 0 {name=xF5}
C {lab_pin.sym} -720 240 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} -700 360 0 1 {name=l129 lab=VSS}
C {plavon_source4.sym} -700 180 0 0 {name=xF5_S}
C {lab_pin.sym} -700 140 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} -740 180 0 0 {name=l131 lab=PS}
C {lab_pin.sym} -760 320 0 0 {name=l132 lab=F2}
C {lab_pin.sym} -760 280 0 0 {name=l133 lab=QB}
C {plavon_nand3.sym} -700 600 0 0 {name=xF6}
C {lab_pin.sym} -720 540 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} -700 660 0 1 {name=l135 lab=VSS}
C {plavon_source4.sym} -700 480 0 0 {name=xF6_S}
C {lab_pin.sym} -700 440 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} -740 480 0 0 {name=l137 lab=PS}
C {lab_pin.sym} -760 600 0 0 {name=l138 lab=F3}
C {lab_pin.sym} -760 560 0 0 {name=l202 lab=IBOK}
C {lab_pin.sym} -640 600 0 1 {name=l139 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -810 0 0 {name=GRL_P1 model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -400 -810 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} -400 -840 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} -440 -810 0 0 {name=l205 lab=IBOK}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -620 0 0 {name=GRL_N1 model=sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -620 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} -580 -590 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} -620 -620 0 0 {name=l208 lab=IBOK}
C {lab_wire.sym} -580 -665 0 0 {name=l209 lab=GRL_X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=GOK_P model=sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 60 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 380 30 0 1 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 150 0 0 {name=GOK_N model=sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 150 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 380 180 0 1 {name=l213 lab=VSS}
C {lab_wire.sym} 440 105 0 0 {name=l214 lab=OKN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 150 0 0 {name=MDMB model=sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ng=1 m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 150 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 540 180 0 1 {name=l216 lab=MR}
C {lab_pin.sym} 540 80 0 1 {name=l217 lab=M}
