Time step stall on the load cell's output
=========================================

The osc bench at tt with the supply at 1.32 V stopped with "Timestep too small" at the first comparator trip (14.9 us). The output of the kit inverter that models the CLK load had no capacitance of its own, and its edge drove the time step down to the minimum. Runs at 1.08 V and 1.2 V went through.

The load subcircuit now hangs 2 fF on that output, which is what the next gate would present. The same run at 1.08, 1.2 and 1.32 V then completed (runner, tt, 60 us, schematic).
