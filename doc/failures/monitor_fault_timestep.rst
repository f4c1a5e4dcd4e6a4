Planted monitor fault lost in a collapsed time step
===================================================

After the composite resistor, the planted monitor fault of signoff/crossing_rows.toml (the output gate ignores the comparator) was no longer caught in CI: its monitor run at ss with bcs passives, 0 C stopped with "timestep too small" at 274 us, at node vdd, as the supply passed about 0.94 V on its slow fall and the monitor's comparator switched with MONB driving no gate. A run that stops gives no figure, and signoff counts that as a fault that got through. The same run of the unpatched circuit went through, and the fault copy of the circuit before had gone through as well.

The monitor bench now integrates with gear (``.option method=gear`` in benches/monitor.sp). The fault run then reads a margin of -199 mV against at least 20 mV, and the unpatched run at the same crossing reads 78.9 mV and a rising VOK of 0.999 V, as before (78 mV, 0.998 V). The bench takes about 12 % more CPU time.
