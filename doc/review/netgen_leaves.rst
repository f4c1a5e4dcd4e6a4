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

Each leaf netlist that ``make build`` writes from the drawings is compared by netgen with the one
that a reference commit writes from the device tables::

    make netgen-leaves                      # runs mk/netgen_leaves.sh 82f406e
    make netgen-leaves NETGEN_REF=0f2352b   # any other reference

The default reference is 82f406e, the last commit whose leaves were typed out of the device
tables. The script builds the reference from a clean copy of that commit, builds the work tree and
runs one netgen comparison per cell with the setup in mk/netgen_leaves.tcl. That setup merges no
parallel devices and swaps no source and drain, and every property must agree exactly (w, l, ng,
m, as, ad, ps and pd of each MOS, w, l, m and b of the rppd resistor, w, l and m of each MIM
unit). A unit drawn with m= or left out therefore fails. netgen flattens the gate and source
leaves of plavon_ctrl, since the reference has none.

First run, against 0f2352b
--------------------------

The first run compared the drawings with 0f2352b, at that time the last commit whose leaves came
from the device tables (``mk/netgen_leaves.sh 0f2352b``, then the default of ``make
netgen-leaves``). It was made on 2026-12-24 with netgen 1.5.321 and xschem 3.4.7, on the schematic
netlists.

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

Planted faults of the first run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Second run, against 82f406e
---------------------------

After the first run the circuit was repaired in the device tables, up to commit 82f406e, and those
changes were then drawn into the leaves:

=============  ==========================================================================================
Cell           Change
=============  ==========================================================================================
plavon_bias    New port BIASOK. MP3 feeds VCG through its own cascode MC3. The start-up sense is now a
               cascoded copy of IB/2 (MUP_0, MUP_1, MUC_0, MUC_1) against MWK on PC, with the MOS
               capacitor MSGC on SG, and SG is buffered out as BIASOK. MP4, MC4, MLK and MARM are gone.
plavon_cmp     The load cascode MCL is gone, so MPL drains straight into X. PC stays a port, unconnected.
plavon_timing  The C1 units are 10.5 um square instead of 10.9 um.
plavon_lcbc    The C2 units are 10.5 um square instead of 10.9 um.
plavon_ctrl    New port BIASOK. F2, F4 and F6 are three-input NANDs cleared by BIASOK, the held reset is a
               NAND of RUN and BIASOK, and MDMB empties M through the inverter GOK while BIASOK is low.
=============  ==========================================================================================

The comparison was run on 2026-12-24 with ``make netgen-leaves`` (``mk/netgen_leaves.sh 82f406e``),
netgen 1.5.321 and xschem 3.4.7, on the schematic netlists:

=============  ============  ================================
Cell           Devices       netgen verdict
=============  ============  ================================
plavon_bias    49            Circuits match uniquely.
plavon_cmp     8             Circuits match uniquely.
plavon_timing  11            Circuits match uniquely.
plavon_lcbc    5             Circuits match uniquely.
plavon_ctrl    104           Circuits match uniquely.
=============  ============  ================================

No property error was reported.

With the core drawn, ``make build layout`` and ``signoff run signoff/plavon_core.toml --only
drc,lvs`` passed DRC and LVS. ``signoff sim signoff/plavon.toml osc --corner tt --samples 0``, with
the core extracted and the bias and control as schematics, gave 11 full-swing cycles, 32.613 kHz
and 127.71 nW, with the bias at 60.40 nA, the core at 17.94 nA and the control at 28.08 nA.

Planted faults of the second run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both patches were made again on the new drawings and apply with ``patch -p1 --dry-run``. Since the
benches simulate the extracted core, c1_half_units now edits the layout script as well. Only the
first inner row of the capacitor array is given to C1, so three of its six units become dummies
tied to VSS with the ring, and the schematic loses the same three units. Both faults are built in
their copy with ``make build layout``.

Each fault was checked on a patched copy of the work tree:

================  ===================================================================================
Fault             Result on the patched copy
================  ===================================================================================
c1_half_units     ``signoff extract signoff/plavon_core.toml plavon_core`` matched, with 3 C1 units
                  and 19 dummies in the layout. The osc bench at tt gave 59.377 kHz (22 full-swing
                  cycles), above the frequency row's upper limit (core extracted).
startup_drain_sg  The bias bench gave 62.42 us at tt (20.37 us without the fault) and 24.36 us at
                  ff_1p32V_70C, both within the bias_startup limit. At ss_1p08V_0C the bias stayed
                  off (0.65 nA at the end of the start-up record), so no start-up time was measured
                  and the row is missed there (core extracted in all three runs).
================  ===================================================================================

The new start-up therefore starts the reference at tt and ff even with its injectors held off, and
the startup fault fails the bias_startup row only at the slow corner. As a check that the match can fail,
the clean plavon_timing schematic against the patched layout gave an LVS mismatch on the C1
capacitance. The faults check of ``signoff run`` was not run.

Sizes moved after the second run
--------------------------------

The repairs went on in the drawings after the second comparison. ``make netgen-leaves`` against
82f406e, run again afterwards, reports a match for plavon_cmp and plavon_timing, property errors for
plavon_lcbc, "Netlists do not match" for plavon_ctrl and a failed pin matching for plavon_bias, whose
device count changed. The changes behind these verdicts were made on purpose. In plavon_bias the copy units MUP and MUC
are 2/10 um instead of 1/10 um, the MOS capacitor MSGC is 8/8 um instead of 4/4 um, and MARM pulls SG
low while the bias is disabled. In plavon_ctrl MDMB's source is MR instead of VSS, so M is emptied only
while RUN is high. In plavon_lcbc the leakage device MLK is 1.95/8 um instead of 1.5/8 um. The design
failure notes give the reason for each. A checked run of the startup fault on a copy with these sizes
left the bias off at ss_1p08V_0C (0.89 nA at the end of the start-up record, core extracted), so the
bias_startup row is still missed there.
