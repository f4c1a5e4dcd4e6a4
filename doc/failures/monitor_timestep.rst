Simulator time step lost as the monitor switched
================================================

With the comparator's PMOS input straight from VDD, the whole-circuit runs lost their time step at node vdd as the monitor switched: the monitor bench at ss with bcs passives, 0 C (timestep too small at 328 us, as the supply passed 0.93 V on its slow fall) and the startup bench at ss, 1.08 V, 0 C (at 11.6 us and at 904 us, each as BIASOK rose). A PB-gated source that limits MONB's rise, and a buffer of two inverters after the output NOR, let the monitor bench through at all four corners, but the startup bench at ss still stopped at 16.2 us, and the bias unit alone on the monitor's sweep stopped in 2 of 20 mismatch samples at ss with bcs passives (signoff sim, working decks that are not kept). trtol 3 let every one of those samples through, at about a fifth more CPU time in the whole-circuit benches.

The cause was the hysteresis switch. It sat between S and its current source, so the node between them rested at VSS while the switch was open, and closing it, as MONB rose, shared that node's charge onto S in the middle of the regenerative edge. The switch now sits below the source (MHY on S, MHSW to VSS), so that the node between them rests near S, and all 20 samples ran through at the default step control.
