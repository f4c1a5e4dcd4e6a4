Stopping the clock with EN
==========================

Three faults showed up in the enable runs at tt (make review-enable, schematic).

The held reset of a stopped block clocked the flip-flop. RSTB took RUNB as an input, so EN falling in a CLK low phase raised RST, the share one-shot fired and the flip-flop toggled, and CLK ran one more high phase while disabled. The discharge of the share node M now needs RUN as well (MDMR), and the held reset is taken from RUNL, an inverter after RUN, so it rises only once RUN has shut that path. A first version that took RUNB directly still let a 260 ns CLK pulse through, because RST rose before RUN had fallen.

A stopped block drew 10 to 27 uA. The starving sources are forced fully on while stopped, and the one-shot pull-downs and the first Schmitt stage fought them, with CMP left floating by the unbiased comparator. The one-shot pull-downs now need RUN (MDNR, MDMR), CMP is pulled up while RUN is low (MCD) and the common-gate drain is pulled low during reset (MXR). The stopped block now draws 6.8 nA.

The starving bias was forced on by EN rather than by RUN, so the last high phase after EN fell ran with full-strength one-shots, M hardly discharged and the flip-flop missed its toggle, which stretched that high phase to 60 us. MPSW and MFRC now follow RUNB, and the last high phase keeps its normal width (15.0 us).
