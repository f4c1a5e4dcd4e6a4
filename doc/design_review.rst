Design review
=============

Before any design work the plan was reviewed by working concrete cases through it: headroom, start-up and stability at the worst corner, the logic's sequences, and the CPU time of the longest run. A second reading of the plan and the specification added three cases on enable, READY and the rule checks. Each case that held is kept below with its severity, the fix or the reason for none, and what covers it now. Figures of the signoff run come from the whole circuit with plavon_core extracted from its layout, those of the review targets from the schematic with the estimated wire loads, all on the present circuit, and each names the run that made it. The generated review documents hold the full tables (Core review figures, Enable and start-up runs, Drift with the leakage path held off). A review of the drawn circuit and of the plan for the trim, the supply monitor and CI time, and a second reading of both, added findings 21 to 33. Most of their fixes belong to parts that are not built yet, and for those the table names the part that will bring the cover.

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
     - frequency row at every corner (26.49, 32.40 and 40.54 kHz at ss, tt and ff, signoff run of a6e4360); the ramp slope of plavon_core with the comparator attached, of which IB/4 is about a third (``make review-core``)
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
     - drift row at every corner (0.27, 0.40 and 0.19 % at tt, ss and ff, signoff run of a6e4360); LCBC share at 27 and 70 C (``make review-core``)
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
     - power row (147.0 nW at tt with the READY gates and the supply monitor, signoff run of a6e4360); unit currents in osc: bias with the monitor 64.2, core 17.9 and control with the READY gates 40.5 nA at tt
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
     - ``make review-leakoff``: 1.83, 1.66 and 3.47 % at tt, ss and ff, with the frequency falling as temperature rises
   * - 12
     - At loose tolerances successive periods agree closely on a wrong value, so a settling test passes.
     - serious
     - reltol 1e-5, abstol 1e-15 and chgtol 1e-15 under [spice], with trapezoidal integration since the tolerance study (doc/tolerance_study.rst), and a settling test that needs agreement to the end of the record.
     - tests/test_measure.py rejects a recorded false plateau, and tests/test_settle_options.py settles recorded osc periods at the present options; the bench CPU times in the development notes (doc/development.md) and the CPU table (doc/cpu_time.md)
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
     - plavon_ready is cleared by BIASOK, which is low from power-up until the bias current is up, as well as by EN, and READY is gated by that clear, so it is low whatever the registers hold. Its test powers up with EN tied high and the registers preset to ones. BIASOK is now also gated by the supply monitor (finding 28), so READY rises only once the supply stands above the monitor's rising VOK, and it is low when the supply comes back from a dip.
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
     - bias_startup row, whose bench now ties the bias's own EN high from power-up; ``make review-restart`` at ss_1p08V_0C and ff_1p32V_70C on the schematic: both ramps and the dips to 0.5 and 0.3 V restart the clock within 3.8 to 16.4 us of the supply's return, period unchanged (Restart after supply ramps and dips); BIASOK through the 0.3 V dip is listed in signoff/pending
   * - 17
     - The supply row missed at ss transistors with bcs passives, 0 C: 2.36 %/V.
     - serious
     - Phase timing at 1.08 and 1.2 V showed the comparator delay 57 ns longer at 1.08 V, because the load's cascode ran into triode just below the inverter's trip. The comparator's load is now a single long mirror unit.
     - row supply_ss_bcs of signoff/crossing_rows.toml, which CI runs (1.004 %/V against 2 %/V, SIGNOFF PASS in CI); ``make crossings``
   * - 18
     - The drift at ff rested on a modelled off-current, and half that leakage would have put it near 2.2 % by hand estimate.
     - serious (risk)
     - The composite resistor takes out most of the linear drift, and the leakage device shrank from 1.95/8 to 1/50 um, so LCBC carries about a third of its old share. The review adds ff transistors with wcs passives, where LCBC is largest against the ramp current.
     - ``make review-leak`` on the schematic: 0.04 to 0.56 % at tt, 0.10 to 0.24 % at ss and 0.09 to 1.12 % at ff, against 0.50 to 0.72, 0.76 to 1.16 and 0.41 to 1.25 % with the old device, and 0.71 to 1.94 % at ff with wcs passives. Between 0.5 and 2 times the leakage the frequency at 70 C against 27 C now moves by 0.61, 0.30 and 1.03 points at tt, ss and ff, against 1.08, 0.46 and 1.67 before, and by 1.23 points at ff with wcs passives. The schematic falls about 65 ppm/K less with temperature than the extracted core, which the resistor is sized for, so these runs read the hot end about 0.45 points higher than the extracted core would (Drift against the leakage current) (Drift against the leakage current); drift row at every corner
   * - 19
     - The leaf schematics were grids of unwired symbols typed out of device tables, so the topology could not be read in xschem.
     - moderate
     - Every leaf is drawn by hand in its topology, plavon_ctrl from gate leaves with their own symbols, and the device tables are gone.
     - netgen comparisons of every leaf, recorded in Drawn leaf cells against the device tables; LVS of the core in signoff/plavon_core.toml
   * - 20
     - The osc record held only 8 settled cycles at ss, 1.08 V, 70 C, exactly the function row's minimum.
     - moderate
     - A preset of C2 was tried and does not help, because the supply ramp charges C2 before the first ramp. The power-up clear makes the first ramp a full one. With the composite resistor, ss at 1.08 V and 70 C ran 1 % slower and its record held only 8 settled cycles in 440 us, so the osc record now runs 480 us (design failure note "Osc record one period short at the slowest crossing"). It holds 10 settled cycles at ss, 1.08 V, 0 C in CI (signoff run of a6e4360) and 10 to 17 at the crossings in ``make crossings``, core extracted.
     - function row at every corner and crossing

Review of the drawn circuit and of the plan for trim, supply monitor and CI time
---------------------------------------------------------------------------------

The landed circuit, with every locked row met and SIGNOFF PASS on all three configurations, was read as at a design review, together with its review runs, the pending list and the plan for the composite resistor, the supply monitor, the trim and CI time. The fixes below are the plan's. Where the part that carries a fix is not built yet, the last column names it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The drift is not taken out at first order. With the leakage path held off the frequency moves +0.9 % at 0 C and -1.8 % at 70 C at tt, nearly linearly below 40 C, where LCBC does almost nothing, so 0.88 % is left at tt against the 0.5 % of the stretch row.
     - serious
     - A small rhigh part in series with the rppd gives R the negative coefficient that the rest of the period needs, and LCBC is resized for what remains at the hot end.
     - R is now 175 rppd strips and 4 rhigh strips of 0.5 by 96 um in series, about 12.7 % of R in rhigh, and the leakage device is 1/50 um. With the leakage path held off the drift is 0.13 to 0.66 % over tt, ss, ff, ff with wcs passives and the two ratio crossings, against 1.62, 1.64 and 1.55 % at tt, ss and ff with rppd alone (``make review-leakoff``, schematic, Drift with the leakage path held off). drift_typ_stretch reads 0.27 % at tt against at most 0.5 %, and the drift row 0.40 and 0.19 % at ss and ff (signoff run of a6e4360), so stretch_drift_typ is gone from signoff/pending
   * - 22
     - At ff the ramp time VB/slope rises 4.7 % from 0 to 70 C against 1.7 % at tt. The resistor cannot do that, so the ramp current falls at hot ff (charge lost from C1, or mirror current), and LCBC has been cancelling it. This is why the leakage path takes back 2.75 points at ff and why the ff drift is the most sensitive to the leakage itself (0.41 to 1.25 % at 0.5 and 2 times).
     - serious
     - The loss is to be found (reset switch off-current, junction leakage on VC1, mirror output conductance when hot) and removed before the resistor and LCBC are sized.
     - The loss was the off-current of MEN_PB, the thin-oxide PMOS that holds PB at VDD while EN is low: 445 pA at ff, 70 C fed the mirror's reference drain beside MP1, 2 % of IB. It is now a thick-oxide PMOS (4.3 pA). The ramp current over VB/R fell 1.88 % from 0 to 70 C at ff and 0.24 % at tt before, and moves by +0.04 and -0.02 % after (``make review-ramp``, schematic, Ramp current against VB/R; the run before is that bench on 1298ebe). With the leakage path held off, the ff drift fell from 3.47 to 1.55 % with rppd alone. Design failure note "Ramp current lost at hot ff through the PB enable switch"
   * - 23
     - A composite that nulls the whole slope at tt does not hold over process. The corner files move rhigh by ±25 % and rppd by ±10 %, and the statistical models draw them further apart (sigma 8.3 % against 3.3 %), so the rhigh fraction spreads by about ±27 % and the slope by up to ±85 ppm/K, 0.37 % over 27 to 70 C.
     - serious
     - The composite nulls about half of the slope and LCBC cancels the rest. The crossings gain two resistor-ratio cases, with rhigh's sheet resistance 27 % above and below its typical ratio to rppd.
     - the corners tt_rhigh_high and tt_rhigh_low of signoff/review.toml, which set rsh_rhigh to 1727.2 and 992.8 ohm/sq, and whose sheet bench reads a strip ratio 26.7 % above and 27.1 % below typical, so the parameter reached the devices. ``make crossings`` (extracted core) reads a drift of 0.04 and 0.61 % there, and every crossing's drift is within 0.92 %, the largest at ss with bcs passives (doc/review/crossings.rst)
   * - 24
     - A supply monitor window of 0.85 to 1.04 V cannot be met by a replica stack at every corner. A monitor that pulls the start-up sense node low while the loop runs turns the injectors on, pushes several times IB into VG and raises its own threshold, which can hold BIASOK low.
     - serious
     - VOK is set by what it guards: falling at least 20 mV above the supply where the period has moved 1 %, and rising at most at 1.06 V at ss, 0 C with bcs passives at the code with the most IB, with no lower floor. The monitor gates BIASOK after the start-up sense.
     - the monitor bench's rows vok_margin, vok_hysteresis, vok_delay and monitor_current at the three corners (signoff/plavon.toml) and vok_rise and vok_margin_bcs at ss with bcs passives, 0 C (signoff/crossing_rows.toml), with figures in the results tables; the planted fault monitor_output_enable, caught by vok_margin_bcs; the rising VOK over 20 mismatch samples at that crossing, 0.953 to 1.033 V (``make review-monitor``, schematic, doc/review/monitor_mismatch.rst). The monitor (plavon_monitor) gates IBOK into BIASOK after the start-up sense and does not touch SG. Not covered yet: the code with the most IB, which comes with the trim
   * - 25
     - The trim's range and step were open. The untrimmed frequency at 27 C and 1.2 V spans about -20 to +26 % over the corners, crossings and mismatch, so R must reach 0.80 to 1.26 of its design value. Which way R moves with the code, and at which code the part is untrimmed, must be fixed once for the circuit, the model and the benches.
     - serious
     - R rises with the code. The switches short segments at the grounded end of R and are on while their bit is 0. Finding 33 widened the range to eight bits, R = R0·(0.76 + 0.0024·code), untrimmed at code 100.
     - not built yet: the trim, with the project rows trim_error at every corner and trim_carry at tt
   * - 26
     - Reordering the rows cannot bring CI near 30 minutes. The first whole run summed about 350 CPU-minutes (mismatch 107, startup 60, supply 42, model 29, faults 48, the other configurations 30), at least 44 minutes on 8 cores if perfectly packed, and the trim, the monitor and the drawn bias and control add about 80 more. CI's limit is 120 minutes, and a CI machine may have fewer cores.
     - serious
     - CPU is cut where the figure allows: mismatch at the three temperatures that the specification names, READY gates only in the osc and startup benches, shorter records where the periods settle early, a start-up record that ends once its figures are known, trapezoidal integration from a tolerance study, and the C1 fault planted once, through the model at tt. The two start-up ramps stay in one run, since the locked startup row makes one run a corner. Each bench's CPU time goes into a table.
     - the CPU table in doc/cpu_time.md and bench_cpu_time in signoff/pending
   * - 27
     - Some planned figures are weak. A monitor judged by BIASOK alone passes when BIASOK merely follows a collapsing supply down. A model that holds the leakage charge a ramp fixed gets a trimmed part's hot-end share wrong (21 % more at R × 1.21, since the charge is ILEAK times the ramp time). Nothing on transistors checks a trimmed part's drift.
     - serious
     - The monitor's figures are judged against VDD. The model integrates ILEAK over each ramp and scales TRST with R, and one transistor drift run at the trimmed code at ff is compared with the model.
     - the monitor bench (plavon/monitor.py, with tests), which counts BIASOK as low only below half the supply, so a BIASOK that follows the supply down stays high, and whose fault case (BIASOK tied to IBOK) fails vok_margin_bcs. Not built yet: the trim for the model part (trimmed_accuracy and the trimmed drift run at ff)
   * - 28
     - READY is no proof of a valid clock. On a 1 ms ramp BIASOK rose at 0.43 V and READY at 0.70 V with the period 10 % short, and BIASOK stayed high through a dip to 0.3 V.
     - serious
     - The supply monitor goes into BIASOK, so READY falls on a brown-out and rises only inside the supply range.
     - the project row ready_period (startup bench, every CLK period after READY's rise within 1 % of the settled one, both ramps, three corners) and the monitor bench; ``make review-restart`` (doc/review/restart_runs.rst, schematic), whose eight cases at ss and ff now pass a READY rule as well: READY high when a dip begins, low when the supply is back at 1.08 V, and every period after its rise within 1 % of the settled one. In the dips to 0.5 V READY fell 7.8 us (ff) and 69.7 us (ss, 0 C) after the dip began. In the dips to 0.3 V, where no gate conducts, it followed the supply down and fell on the supply's way back up, by 0.84 V at ss
   * - 29
     - The trim switches' on-resistance moves by about 60 % between 1.08 and 1.32 V. If the on-resistances in the string summed to 0.25 % of R, they would add about 0.6 %/V of supply sensitivity, more than the 0.5 %/V of the stretch row, and most at code 0, where every switch is on.
     - moderate
     - The on-resistances together stay below 0.05 % of R at ss, 1.08 V, 0 C.
     - not built yet: the trim, with a recorded supply run at code 0 at ss
   * - 30
     - The review runs carry a runner of their own (plavon/run.py copies signoff's corner header), and about 2,300 of the 4,200 lines of Python are review runners, more than the circuit.
     - moderate
     - The review runs become benches of a review configuration run by ``signoff sim``, with short scripts that turn their figures into doc/review/.
     - the review configuration signoff/review.toml; plavon/run.py removed

Second reading of the drawn circuit and of the plan
---------------------------------------------------

A further reading of the landed netlists, the failure notes and the plan for the monitor, the composite resistor and the trim gave three more findings. The plan now carries their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A supply monitor inside BIASOK stops the clock. In plavon_ctrl BIASOK holds the reset and clears the flip-flop, so with VDD below the falling VOK the clock stops at once. A high phase is cut short (the runt that EN's stop was built to avoid), a part whose rising VOK came out above 1.08 V has no clock at all, and the monitor bench cannot see the period below VOK, which its margin figure needs.
     - serious
     - plavon_bias puts out two levels. IBOK (IB is up) holds the reset and clears the flip-flop in plavon_ctrl, and BIASOK (IBOK and VDD above VOK) goes only to plavon_ready. CLK runs on through a dip while READY falls.
     - plavon_bias puts out IBOK (to plavon_ctrl) and BIASOK (to plavon_ready); the monitor bench reads vok_margin_mv from the period on the same sweep, with the clock running below VOK; the ready_period row
   * - 32
     - Trim switches sized only for their on-resistance leak at ff, 70 C. A thin-oxide switch of 300 to 700 ohm at ss, cold, leaks about 0.5 to 1.3 nA at ff, 70 C across the MSB segment, 3 to 6 % of IB bypassing a quarter of R. R then falls about 1 % at 70 C at the top codes, a drift that moves with the code, where the fast parts are trimmed.
     - serious
     - The switches are thick-oxide NMOS, as the reset and pass switches are, and their off-currents together move R by at most 0.1 % at ff, 1.32 V, 70 C and code 255.
     - not built yet: the trim, with transistor drift runs at ff at the trimmed code and at code 255, each against the model, which has no switch leakage
   * - 33
     - The trim range has no margin and is centred on an extraction artefact. Magic adds about 6 fF of TopMetal1-to-Metal5 capacitance inside every MIM unit (36 fF on C1), which the MIM's top plate shields on silicon, and the units were shrunk so that the extracted core sits at 32.6 kHz. On silicon typical parts would run about 3.5 % fast, and the fastest would need R × 1.30, beyond a range that ends at 1.26. The schematic runs 8.9 % faster than the extracted core at tt.
     - serious
     - Eight bits, R = R0·(0.76 + 0.0024·code), untrimmed at code 100. This leaves at least 4 points beyond the spread at the slow end and the whole difference between schematic and extracted core beyond it at the fast end, with a largest step of 0.32 %. A one-unit extraction records the MIM overlap capacitance, and signoff/pending keeps it as a row starting 'tool:' with the offset on the extracted frequency at tt.
     - ``make review-mim`` (doc/review/mim_overlap.rst): one unit extracted alone has 0.73 fF between its plates beside the 167 fF device, the fringe from TopMetal1's edge down to the Metal5 rim outside the MIM. Magic's extraction rules place the MIM plane between Metal5 and TopMetal1, so no overlap term is extracted inside a unit. The 5.9 fF a unit of the core comes from around the units (straps, dummy plates and the VC1 and VC2 feeds over VSS wiring) and is real as well. Taking the units' own share out raises the clock at tt from 32.40 to 32.52 kHz (0.38 %), and since that share is real the extraction is no artefact and signoff/pending needs no 'tool:' row. Not built yet: the trim, with trim_error at the three corners
