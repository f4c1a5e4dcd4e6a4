Design review
=============

Before any design work the plan was reviewed by working concrete cases through it: headroom, start-up and stability at the worst corner, the logic's sequences, and the CPU time of the longest run. A second reading of the plan and the specification added three cases on enable, READY and the rule checks. Each case that held is kept below with its severity, the fix or the reason for none, and what covers it now. Figures of the signoff run come from the whole circuit with plavon_core extracted from its layout, those of the review targets from the schematic with the estimated wire loads, all on the present circuit, and each names the run that made it. The generated review documents hold the full tables (Core review figures, Enable and start-up runs, Drift with the leakage path held off).

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator's load current also flows into C1 through the common-gate device, so a period counted from the charging mirror alone ran 40 % fast or more.
     - serious
     - The ramp current is ICH + ICMP = 3/4 IB, and C1 was sized against the whole of it.
     - frequency row at every corner (27.34, 32.63 and 39.65 kHz at ss, tt and ff, signoff run); the ramp slope of plavon_core with the comparator attached, of which IB/4 is about a third (``make review-core``)
   * - 2
     - TCMP cannot be held to 1 % of the ramp, because the common-gate drain slews into its own capacitance, and its move with temperature eats into the LCBC share.
     - serious
     - TCMP budget of 5 % of the ramp with a move of 0.5 % from 0 to 70 C, and VB raised to about 0.23 V at tt.
     - TCMP at 0, 27 and 70 C (``make review-core``): 3.3 to 4.5 % of the ramp at every corner, but a move of 0.82 % from 0 to 70 C at tt and 0.85 % at ff against 0.5 %, listed in signoff/pending; drift row
   * - 3
     - A reset residue enters the start voltage in full, and the reset switch's on-resistance moves with the supply, so a slow reset alone could use up the supply-sensitivity limit.
     - serious
     - The reset switch MRS is 2/0.45 um, and the reset lasts until the one-shot has run even when CMP re-arms at once.
     - VRES and the switch's off-current at ss, 0 C, 1.08 V (``make review-core``): 30.0 uV against 20 uV, listed in signoff/pending, and 1.1 fA off; supply row (0.85 %/V worst)
   * - 4
     - Leakage at ff and 70 C is several times that at tt, so LCBC sized to cancel the whole rise at tt overcompensates at ff.
     - serious
     - The leakage device was first 1.5/8 um, sized at tt to take back about 0.6 of the rise to 70 C after the drift with the leakage path held off was known; it is now 1.95/8 um (finding 18).
     - drift row at every corner (0.88, 1.41 and 0.96 % at tt, ss and ff, signoff run); LCBC share at 27 and 70 C (``make review-core``)
   * - 5
     - A comparator trip while VG is still rising fires the only reset on an empty C1, and an edge-triggered reset then never comes again.
     - serious
     - RST is the comparator level stretched by a one-shot, so a trip that stays always discharges C1. RST is held while the block is disabled.
     - startup row at every corner; VG loaded with 1 pF at tt, ss and ff and EN toggled during start-up (``make review-enable``)
   * - 6
     - A ready counter of 64 cycles puts READY past the start-up limit at the slow end.
     - serious
     - READY on the eighth cycle, and CLK is never gated.
     - startup row; ready_cycle row (startup testbench on transistors, READY on the eighth CLK edge after BIASOK on both supply ramps at every corner); logic_failures row, testbench case ready_eighth_edge (READY on the eighth rising CLK edge and not on the seventh) and the re-arming cases rearm_after_enable_clk_high, rearm_after_enable_clk_low and rearm_after_biasok, with 0 failures (``signoff sim signoff/plavon.toml logic``)
   * - 7
     - EN falling just after a rising CLK edge leaves a high phase of any width.
     - moderate
     - EN low takes effect only after CLK has fallen. plavon_ctrl drives RUN, high while EN or CLK is high, into the bias enable.
     - EN falling in each CLK phase (``make review-enable``); logic_failures row, testbench cases enable_fall_clk_high and enable_fall_clk_low (READY low 1 ns after EN falls, with no CLK edge in between)
   * - 8
     - A minimum-size gate on the slow CMP edge draws a crowbar current close to the whole control budget.
     - moderate
     - The first stage is a Schmitt trigger starved from IB, like every gate of the control.
     - power row (127.7 nW at tt, signoff run); unit currents in osc: bias 60.4, core 17.9 and control 28.1 nA at tt
   * - 9
     - The reference device's drain follows VDD while the comparator's sits at the inverter threshold, so drain-induced barrier lowering moves VB against the trip point.
     - serious
     - An NMOS cascode (MCAS) holds the reference device's drain near VG, as the comparator device's is held at its trip.
     - DC trip point against VB at each corner and supply end (``make review-core``): 1.9 to 2.9 mV above VB, moving 0.87 mV over the supply at tt against 0.5 mV, listed in signoff/pending; supply row
   * - 10
     - While the common-gate device is in triode its drain follows VC1, and an lv inverter would trip at or below VB at ff.
     - serious
     - The inverter after the common-gate stage is a thick-oxide device, so it trips well above VB.
     - the common-gate drain at the trip lies 29 to 267 mV above VB + 0.2 V, least at ff, 70 C (``make review-core``)
   * - 11
     - The direction of the uncompensated drift was assumed, and LCBC can only shorten the period as temperature rises.
     - serious
     - The drift with the leakage path held off was run at ss, tt and ff before the leakage device was sized. The frequency falls as temperature rises at every corner, which LCBC can correct.
     - ``make review-leakoff``: 1.83, 1.65 and 3.46 % at tt, ss and ff, with the frequency falling as temperature rises
   * - 12
     - At loose tolerances successive periods agree closely on a wrong value, so a settling test passes.
     - serious
     - reltol 1e-5, abstol 1e-15 and chgtol 1e-15 under [spice], and a settling test that needs agreement to the end of the record.
     - tests/test_measure.py rejects a recorded false plateau; bench CPU times in the README
   * - 13
     - The reference loop's return ratio rises towards 1 above the corner of the resistor's own capacitance, so a DC figure misses a peak.
     - moderate
     - bias.loop_gain is the largest magnitude of the return ratio from DC to 10 MHz.
     - bias_loop_gain row
   * - 14
     - The reset switch's off-current works against the leakage charge, and three drift temperatures miss a peak near 50 C.
     - moderate
     - The switch's leakage is counted in the LCBC sizing, the drift bench adds 50 C and the supply bench adds 1.2 V.
     - drift and supply rows; MRS off-current is at most 0.8 % of the LCBC current (``make review-core``)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - EN low stopped the bias at once, so with CLK high the ramp never finished and CLK never fell.
     - serious
     - RUN from plavon_ctrl drives the bias enable. In the same runs the held reset of a disabled block clocked the flip-flop once more and the one-shots fought their full-strength sources (10 to 27 uA disabled), so the one-shot pull-downs now need RUN, and CMP and the comparator's drain rest at rails.
     - ``make review-enable``, EN falling in each CLK phase and rising again
   * - A2
     - With EN tied high, plavon_ready has no reset at power-up and READY could be high long before the eighth cycle.
     - serious
     - plavon_ready is cleared by BIASOK, which is low from power-up until the bias current is up, as well as by EN, and READY is gated by that clear, so it is low whatever the registers hold. Its test powers up with EN tied high and the registers preset to ones. BIASOK is not a supply monitor, though. It does not clear on a dip of the supply to 0.3 V, and on a 1 ms ramp it lets READY rise at 0.70 V (review_biasok_brownout and review_ready_slow_ramp in the pending list).
     - logic_unknown_outputs and logic_failures rows, testbench case power_up (EN tied high, the count forced to ones and to X while BIASOK is low, READY low and known until the eighth edge after BIASOK rises), with 0 unknown outputs (``signoff sim signoff/plavon.toml logic``)
   * - A3
     - No own script measures LU.b and the wide-metal spacing, so a rule the deck skips would pass unseen.
     - moderate
     - A short script of our own measures both rules on the core layout in the layout build, tested on one violating shape for each.
     - layout/rules.py in ``make layout``, which fails the build on a violation (0 on the core); tests/test_rules.py draws one violating shape for each rule and one clean shape

Review of the first circuit
---------------------------

The landed netlists, benches and results were read as at a design review, and the crossings that the specification names were run once on the first circuit, outside CI. The six findings below led to the present circuit. Its figures come from the core extracted unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The startup row timed a power-up toggle. At ss, 1.08 V, 0 C the first CLK edge came 3.4 us after the supply reached 1.08 V, before any ramp had finished, and the row would have passed on a clock that died after that edge.
     - serious
     - The flip-flop is cleared and the reset held while BIASOK is low, and the share node M is emptied then too, so the first rising CLK edge follows the first full ramp. first_edge_us is timed to the first rising edge after which every half-period stays within 10 % of the settled one, and the bench runs a 10 us and a 1 ms supply ramp with EN tied high.
     - startup row at every corner; tests/test_startup.py (a runt high phase and a runt low phase move the edge past the runt, a clock that stops or dies fails)
   * - 16
     - plavon_bias alone with EN high from power-up stayed off at ss, 0 C, because only the leakage of a node re-armed its start-up.
     - serious
     - The start-up compares a cascoded copy of IB with a weak device on PC and injects until IB is up, whatever EN or the supply did. Its state comes out as BIASOK. A second operating point of the reference and a false BIASOK during a fast ramp, both met on the way, are mended (design failure notes).
     - bias_startup row, whose bench now ties the bias's own EN high from power-up; ``make review-restart`` at ss_1p08V_0C and ff_1p32V_70C on the schematic: both ramps and the dips to 0.5 and 0.3 V restart the clock within 3.8 to 16.3 us of the supply's return, period unchanged (Restart after supply ramps and dips); BIASOK through the 0.3 V dip is listed in signoff/pending
   * - 17
     - The supply row missed at ss transistors with bcs passives, 0 C: 2.36 %/V.
     - serious
     - Phase timing at 1.08 and 1.2 V showed the comparator delay 57 ns longer at 1.08 V, because the load's cascode ran into triode just below the inverter's trip. The comparator's load is now a single long mirror unit.
     - row supply_ss_bcs of signoff/crossing_rows.toml, which CI runs (1.004 %/V against 2 %/V, SIGNOFF PASS in CI); ``make crossings``
   * - 18
     - The drift at ff rested on a modelled off-current, and half that leakage would have put it near 2.2 % by hand estimate.
     - serious (risk)
     - With the new comparator the frequency fell with temperature at every corner, so the leakage device grew from 1.5/8 to 1.95/8 um. With the leakage scaled by 0.5 and 2 on the schematic the drift stays inside 2 % at tt, ss and ff; the worst run is ff with half the leakage, 1.25 %.
     - ``make review-leak`` on the schematic: 0.49 to 0.72 % at tt, 0.76 to 1.16 % at ss, 0.41 to 1.25 % at ff (Drift against the leakage current); drift row at every corner
   * - 19
     - The leaf schematics were grids of unwired symbols typed out of device tables, so the topology could not be read in xschem.
     - moderate
     - Every leaf is drawn by hand in its topology, plavon_ctrl from gate leaves with their own symbols, and the device tables are gone.
     - netgen comparisons of every leaf, recorded in Drawn leaf cells against the device tables; LVS of the core in signoff/plavon_core.toml
   * - 20
     - The osc record held only 8 settled cycles at ss, 1.08 V, 70 C, exactly the function row's minimum.
     - moderate
     - A preset of C2 was tried and does not help, because the supply ramp charges C2 before the first ramp. The power-up clear makes the first ramp a full one, and the record now holds at least 10 settled cycles at every corner and crossing with the core extracted (10 at ss, 1.08 V, 0 C in CI; 10 to 15 at the crossings in ``make crossings``).
     - function row at every corner and crossing
