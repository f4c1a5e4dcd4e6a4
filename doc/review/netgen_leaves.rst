Drawn leaf cells against the device tables
==========================================

The five leaf cells are drawn in xschem in their topology, with supplies at the top and bottom,
signal from left to right and each size's reason beside its device. Until then they were typed
out of Python device tables as grids of unwired symbols, so the drawing had to keep every device,
size, junction area and connection of the circuit that was simulated and reviewed.

plavon_ctrl is drawn from gate leaves (inverter, two- and three-input NAND and NOR, Schmitt stage),
each with its own symbol, and from the starved PMOS sources on PS that feed their pull-ups. A
source of N units of 0.3 um is the leaf plavon_sourceN, with one leaf per width (1, 4, 8, 16, 32
and 64 units). One source leaf with its width as a subcircuit parameter would not serve, because
netgen 1.5.321 gives such a parameter its default value when it flattens the cell, whatever the
instance passes (seen on a small test netlist), so the widths would go unchecked. The gate leaves
have no sizes of their own, because every pull-up is 0.3/0.5 um and every pull-down 0.3/0.45 um.

Comparison
----------

Each leaf netlist that ``make build`` writes from the drawings was compared by netgen with the one
that commit 0f2352b writes, the last commit whose leaves came from the device tables::

    make netgen-leaves        # runs mk/netgen_leaves.sh 0f2352b

The script builds the reference from a clean copy of that commit, builds the work tree and runs
one netgen comparison per cell with the setup in mk/netgen_leaves.tcl. That setup merges no
parallel devices and swaps no source and drain, and every property must agree exactly (w, l, ng,
m, as, ad, ps and pd of each MOS, w, l, m and b of the rppd resistor, w, l and m of each MIM
unit). A unit drawn with m= or left out therefore fails. netgen flattens the gate and source
leaves of plavon_ctrl, since the reference has none.

Results
-------

The run was made on 2026-12-24 with netgen 1.5.321 and xschem 3.4.7, on the schematic netlists.

=============  ============  ================================
Cell           Devices       netgen verdict
=============  ============  ================================
plavon_bias    42            Circuits match uniquely.
plavon_cmp     9             Circuits match uniquely.
plavon_timing  11            Circuits match uniquely.
plavon_lcbc    5             Circuits match uniquely.
plavon_ctrl    93            Circuits match uniquely.
=============  ============  ================================

No property error was reported. As a check that the setup can fail, the timing and bias netlists
built with the planted faults (C1 with three of its six units, and the start-up switch drained
on SG) were compared with the same reference and setup, and netgen reported "Netlists do not match" for
both.

The whole circuit built from the drawings gave the same figures as before in
``signoff sim signoff/plavon.toml osc --corner tt --samples 0`` (schematic): 12 full-swing cycles,
32.752 kHz and 125.91 nW, with the bias at 60.23 nA, the core at 17.75 nA and the control at
26.95 nA.

Planted faults
--------------

The two circuit faults are now patches of the drawn schematics. c1_half_units takes three of the
six C1 units out of plavon_timing, and startup_drain_sg moves the drain of the start-up switch MSW
from NST to SG in plavon_bias. Each applies with ``patch -p1 --dry-run``, and ``make build`` on a
patched copy writes the faulty netlist. In ``signoff run signoff/plavon.toml --only faults -j 3``
(schematic) the fault runs gave:

================  ============  ======================================================================
Fault             Row           Figures with the fault
================  ============  ======================================================================
c1_half_units     frequency     62.27, 51.94 and 75.41 kHz at tt, ss and ff, all outside the limits
startup_drain_sg  bias_startup  no start-up time measured at tt and ss, 105.32 us at ff
================  ============  ======================================================================

That run also simulates the clean design as the faults check's baseline, at one core with the
mismatch samples. It was stopped unfinished after 41 minutes, so the faults check itself gave no
verdict here. Of the clean design's rows, only those of the osc bench at tt above were rerun on
the drawn schematics, whose netlists match the tabled ones.
