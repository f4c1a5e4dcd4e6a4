Comparator load out of headroom at 1.08 V
=========================================

At ss transistors with bcs passives, 0 C, the supply row read 2.36 %/V (40.10, 40.31 and 40.33 kHz at 1.08, 1.2 and 1.32 V, signoff sim supply through a crossings configuration, schematic). Phase timing of the whole circuit at 1.08 and 1.2 V showed the comparator delay 57 ns longer at 1.08 V, while the ramp currents moved by 0.04 %. The cascode of the comparator's load sat at PC + VSG = 0.78 V, and the thick-oxide inverter trips when X reaches about 0.7 V there, so the cascode ran into triode just before the trip and X slowed down.

A weaker cascode device helped at ss but put the load unit into triode at ff, 70 C, because PC spreads more over the corners than the window allows. The load is now a single long mirror unit without a cascode. Its current moves by 0.14 % from 1.08 to 1.32 V at ff, 70 C, no more than the cascoded timing mirror, and the delay difference fell to 5 ns. The crossing reads 1.06 %/V (same configuration, schematic).
