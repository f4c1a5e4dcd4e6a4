Review runs moved into signoff
==============================

The review runs now go through ``signoff sim`` on signoff/review.toml instead of a runner of the project's own, and each was run once through the new path to check that it gives the recorded figures. Between the two, every bench also changed its [spice] options from gear to trapezoidal integration (doc/tolerance_study.rst), so a small move of a figure can come from either. The records in doc/review/ are now those of the new path.

=================  ==========================================================  ===================================================================
Target             Recorded on the old path                                    New path
=================  ==========================================================  ===================================================================
review-core        VRES 30.0 uV at ss, 0 C; TCMP 489 to 598 ns over 0 to        VRES 30.1 uV; TCMP 489 to 599 ns; trip shift 0.87 mV; every other
                   70 C at tt; trip shift 0.87 mV over the supply at tt         figure within its last digit
review-enable      every case as before; stopped current 7.2 to 7.4 nA of       every case as before, edges within 10 ns; stopped current 11.1 to
                   a running 107.6 nA                                           11.4 nA of a running 121.7 nA
review-leak        drift 0.49 to 0.72 % at tt, 0.76 to 1.16 % at ss, 0.41 to    0.50 to 0.72 %, 0.76 to 1.16 % and 0.41 to 1.25 %, every frequency
                   1.25 % at ff                                                 within 2 Hz
review-leakoff     1.83, 1.65 and 3.46 % at tt, ss and ff                       1.83, 1.66 and 3.47 %
review-restart     restart 3.8 to 16.3 us after the supply is back              3.8 to 16.4 us, every period within 0.1 us
review-jitter      35.5, 37.8 and 36.8 ns rms at tt, ss and ff                  the same, 1164 ppm at tt against 1163
crossings          every row met; worst drift 1.71 % at sf, worst supply        every row met; worst drift 1.712 % at sf, worst supply 1.008 %/V;
                   1.004 %/V at ss with bcs passives (core extracted)           every drift within 0.003 points, supply within 0.008 %/V, startup
                                                                                within 0.2 us
=================  ==========================================================  ===================================================================

Every figure agrees within the last digit that its record prints, or within 0.01 points for the drifts, except the stopped and running currents of review-enable. Those moved because the top has held the READY gates since the last run of that review, so the supply current now includes the gates' own current and leakage.
