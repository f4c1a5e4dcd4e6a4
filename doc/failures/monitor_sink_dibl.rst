Supply monitor drawing twice its design current
===============================================

The monitor's reference sink was one thick-oxide NMOS of 4/0.5 um on VG, a tenth of the 40/0.5 um diode that sets VG, so IB/10 by its width. Its drain S sits at VDD while the supply is good, 0.7 to 0.9 V above the diode's own drain voltage, and at that drain voltage the short device drew two to three times its share. The monitor drew 7.7 to 9.4 nA at 1.2 V in the monitor bench against the 5 nA allowed (signoff sim monitor at tt, ss, ff and ss with bcs passives, on a working copy of the configuration).

The sink is now two units of 8/0.5 um in series: the upper unit takes the drain voltage and the lower one sets the current near IB/10. The PTAT level's two branches were cut to about IB/100 each, since they only hold a static voltage. A thin-oxide output NOR, tried for its speed at 0.7 V, leaked about 3 nA through its off pull-downs at ff, 70 C, so the NOR keeps thick-oxide pull-downs, the one on MONB 1.2 um wide. The monitor bench's figure monitor_na gives what it draws now.
