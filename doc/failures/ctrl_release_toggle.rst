Clock edge at the release of the power-on clear
===============================================

With the flip-flop cleared while BIASOK is low, the first CLK edge still came 0.7 us after BIASOK rose, 16 % short of a settled half-period (osc at ss, 1.08 V, 0 C, scratch copy of the run, schematic control with the extracted core). During a fast supply ramp the held reset reaches full swing late, so M was emptied and MLOW rose only after the clear had let go, which clocked the flip-flop.

M is now also emptied while BIASOK is low (MDMB, through an unstarved inverter), so MLOW is already high when the clear lets go, and the first rising CLK edge follows the first full ramp.
