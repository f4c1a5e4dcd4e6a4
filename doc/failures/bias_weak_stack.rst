Start-up sense current that took too long to arrive
===================================================

A first version of the new start-up pulled its sense node up through a stack of five 0.15/200 um PMOS with their gates at VSS, for a sense current of a few nA. The channel capacitance of the stack, about 1 pF on its inner nodes, took several hundred microseconds to charge at that current, so the sense node read "running" right after the supply ramp and the injectors switched off before the loop had started (scratch decks of the bias at ss, 1.08 V, 0 C, schematic).

The sense now compares two currents that both exist from the start, a mirror copy of IB against the weak device on PC, and needs no long stack.
