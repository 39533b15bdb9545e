Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each fault below
was shown on a concrete case. A second reading added S1 and S2. Each row names the bench or run that
covers the case and its present result. Present results are from the sign-off run named in the
README's results table, at the corners tt, ss_cold and ff_hot, with the drawn core extracted (the loop
bench keeps the schematic cells).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - R1
     - All inputs at zero. The 5 Mohm source of each pin still passes 60 to 100 nA, the loop settles into
       an eight-way tie, and the word reads all ones (MULTI) where NONE is meant.
     - blocks function rows
     - A ninth floor cell takes a fixed 1 uA from the bias tree and has its own comparator. NONE is its
       bit with no input bit set.
     - function bench, slot "no input" at every corner. NONE read correctly at every corner (function.errors 0).
   * - R2
     - A 1% hand-over settles about three times slower than the 9 to 11 uA step, so fixed windows in the
       resolve and psr benches would score true settling as wrong words or false transitions.
     - blocks winner_1pct, supply_square at ss_cold
     - resolve settles each case by an operating point. psr applies its 2% lead from the start and starts
       the square 2 us after a settled operating point, counting a wrong word at that instant as a miss.
     - resolve and psr benches at every corner. winner_1pct 0 wrong words and supply_square 0 false transitions at every corner.
   * - R3
     - The plan took the PMOS threshold as 0.7 V at ss_cold. The kit's pfet_01v8 needs 1.44 V of VSG at
       10 uA (W/L 10/4, ss, -20 C), so the input stack and the comparator load did not fit in 1.5 V.
     - blocks every ss_cold row
     - Budgets redone from one-device runs. Wide PMOS in weak or moderate inversion, x near 0.2 V, pins
       at 0.15 V or more, comparator load at VSG of 1.2 V or less.
     - resolve bench prints x, y, the winner's z, the VSD of MP2, and the pin voltage at 10 and 20 uA
       with the VDS of MN0, at each corner. At ss_cold a settled lone winner has x at 0.27 V, z at 1.05 V, 0.45 V across MP2 and the pin at 0.25 V. With one input at 20 uA the pin sits at 0.22 V and MN0 keeps only 0.12 V (design note on the input cascode at 20 uA and 1.5 V).
   * - R4
     - The plan's PMOS mismatch constant was low (5 against 5.86 mV um). With 40 um2 mirrors the
       cell-to-cell sigma comes to about 1.45% against 1.5%.
     - blocks offset_sigma
     - Mirror PMOS near 275 um2 each, M1 near 50 um2, design target 1.1% sigma.
     - offset bench, 40 samples at tt. Mirror PMOS grew to 480 um2 each because 275 um2 gave 1.38% at
       ss_cold. 1.17% sigma at tt, extracted, after the low-level changes (V1) shortened M1 and with the
       loser-take-all mode's switches in place.
   * - R5
     - With Cc from y to every z, the second pole over the unity-gain frequency stays under gm1/(8 G1)
       whatever Cc is. The reference's 4:1 split of the tail gives G1 above gm1 and the loop oscillates.
     - blocks loop_phase_margin
     - IbCG of a few tens of nA a cell so that G1 stays near gm1/12, Cc of 1 pF or less.
     - loop bench at every corner, also printing the margin at 2 uA and with the losers 1% below.
       A series resistor with each Cc and IbCG of 60 nA were needed. With the low-level changes (V1)
       and the loser-take-all mode in place: 77.7 to 84.6 deg at 10 uA, 75.4 deg or more at 2 uA and
       114.1 deg or more with the losers 1% below.
   * - R6
     - Breaking the loop at M1_0's gate leaves the loop through z_0, M2_0, x, MCG, y and Cc_0 closed.
     - blocks loop_phase_margin
     - The loop bench breaks at M2_0's gate (its own port ZG on the cell), which every loop through the
       follower crosses.
     - loop bench. Applied.
   * - R7
     - With IbCG that small the old leaders fall only as fast as the summed IbCG discharges their Cc,
       about 2.5 us per pF at ss_cold.
     - degrades decision_time
     - Cc of 1 pF or less. The model's old leaders fall at the summed IbCG over their Cc.
     - decision bench at every corner. 0.65 to 0.90 us. Hand-overs 6 to 8 us apart (handover bench,
       with y_boost feeding y while x sits above its replica level) take 2.39 to 3.49 us, the most for
       every input removed at ss_cold. The function bench clocks the logic at 50 MHz with SETTLE of 252
       cycles (5 us plus two periods) and gives no error at any corner. The model bench holds the
       model's old leaders to the transistors, within 0.83, 0.80 and 1.20% of their decision time at
       tt, ss_cold and ff_hot.
   * - R8
     - The settling counter held at zero while idle, so VALID rose after reset without START, SETTLE of 0
       never fired, and synchroniser flops without reset put X on ONE_HOT.
     - blocks logic_bench
     - BUSY set by START and cleared by one latch, SETTLE of 0 latching on the first synchronised
       sample, START while BUSY restarting with VALID low, every flop reset.
     - function bench (VALID low after reset, before the first START). Logic bench around the model
       (reset released without START, SETTLE of 0 and 1023, START while BUSY, reset mid-count) and the
       Icarus reset test, which checks every output and flop for X or Z on each clock edge: 0 failures.
   * - R9
     - At 0.5% a loser sits only about 100 mV under the winner at R_z of 2 Mohm, inside the window of
       VTH plus offset.
     - stretch row only
     - None for now. R_z of 4 Mohm or more would be needed.
     - resolve bench, winner_0p5pct (stretch). 0 wrong words at 0.5% at tt (stretch, printed only).
   * - R10
     - The CI estimate left out resolve, the model's vectors, the fault reruns and the flow.
     - degrades CI time
     - psr kept near a minute a corner, offset by DC sweeps, wall time recorded at each landing.
     - .ci/run prints its wall time: 1660 s on 8 cores in the clean-clone run of 2026-12-25 (commit
       c86ad17, empty HOME), with the extracted core, DRC, LVS, every bench at three corners in both
       modes, the start bench, the model bench, the logic bench, the flow and the six planted faults
       (five of the macro and the layout fault of the core). The logic bench steps the model at 4 ns
       rather than 1 ns, because with the clear phase it and its planted fault each took about 12
       minutes at 1 ns and the run took 2112 s. The fresh-clone run of commit 459d700, whose benches
       are those of c86ad17, took 1933 s, over the 30 minutes: every bench ran 15 to 30% slower on the
       same machine, with the function bench (14.5 minutes) and the model fault (9 minutes) on the
       critical path. The margin under 30 minutes is not held from run to run. With the model in both
       modes the fresh-clone run of 6452543 took 1974 s, with the model_lta runs alone at the end. With
       the longest benches first in the project rows, the fresh-clone run of 4fc8138 (2026-12-26) took
       1339 s (spec check 872 s, planted faults 360 s). With the whole macro extracted every bench
       ran about 40% slower, and the run of 7e5f8d9 took 1906 s. The blocks' configurations and the
       tests now run beside the macro's sign-off run, and each model bench runs the transistors'
       decision and vectors beside its block runs: the fresh-clone run of 3e54510 took 1649 s
       (spec check 1272 s, planted faults 363 s).
   * - S1
     - An eight-way tie can leave all nine comparator bits low. NONE needs the floor bit and MULTI needs
       two input bits, so VALID would rise with ONE_HOT at 0 and INDEX 0, reading as class 0.
     - blocks function rows
     - MULTI is also asserted when all nine synchronised bits are zero, with INDEX 0. VTH sits near
       1/18 of the winner's M2 current density, below the eight-way tie level.
     - function bench, slot "eight-way tie". MULTI read correctly at every corner. Since V1 the replica
       runs at about a quarter of the winner's density, so by that ratio a nominal tie sits under VTH
       and MULTI comes from the all-zero rule (the tie level was not simulated on its own). The slot
       still reads MULTI at every corner (function_corners 0).
   * - S2
     - The decision bench took the last comparator crossing in its record, so old leaders still high at
       the end of a short run gave a short, passing time.
     - blocks decision_time
     - The figure fails unless the final word is cell 7 alone, the record runs 20 us past the step, and
       the reported time is the last crossing into the final state, so the word holds from then on.
     - decision bench and its measurement tests. Applied.

Hand-over boost
---------------

y_boost was reviewed by simulation only, with the core's extracted netlist and the other blocks from
their schematics. We ran the loop, handover and psr benches and scratch decks under build/ at tt,
ss_cold and ff_hot, and the boost threshold and steady current also at the crossing corners of
benches/crossings.toml. The loop bench and its 20 uA copy use the schematic cells. Decks that watch
the boost current put a 0 V source in series with its output and use Gear integration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - H1
     - Checked, no failure. Loop margin with the boost in place at 2, 10 and 20 uA, and small steps
       of the winner. The loop bench gives 89.5, 97.9 and 78.4 deg at 10 uA and 77.8, 87.5 and
       68.2 deg at 2 uA (tt, ss_cold, ff_hot). A copy at 20 uA gives 94.9, 97.1 and 86.1 deg, and
       with the losers 1% below 107, 114 and 100 deg. At 2 uA with the losers 1% below it gives 116,
       127 and 111 deg. A 2% step of the winner moves x at most 3.7 mV above its replica level at 2 uA and
       22.5 mV at 20 uA, and the boost peaks at 19 pA and 0.2 nA. The step from 2 to 20 uA fires the
       boost once (twice at ss_cold, the second pulse 0.14 us long). x then settles with no further
       pulse, to under 0.1 mV peak to peak over the last 2 us of each window.
     - none
     - None. R5 now gives the loop bench's present figures, 75.4 deg or more at 2 uA.
     - loop bench and scratch decks loop20.sp (ac) and ss.sp (transient, winner stepped by 2% at 2
       and 20 uA), every corner.
   * - H2
     - Checked, no failure. VDD ramps from 0 to 1.5 V in 10 us at ss_cold and to 1.98 V at ff_hot,
       once with cell 3 at 12 uA and the others at 10 uA and once with no input. The boost drives up
       to 3.8 uA into y while the supply rises and falls under 10 nA at 9.4 us (11.7 us with no
       input) at ss_cold and at 6.2 us (7.9 us) at ff_hot. The word is correct from 8.9 us (9.5 us
       with no input, the floor cell) at ss_cold and from 5.7 us at ff_hot. It holds to 40 us, where
       x sits at its replica level and the boost carries under 4 pA, so it neither latches nor holds
       y against the bias tree.
     - none
     - None.
     - scratch deck su.sp at ss_cold and ff_hot.
   * - H3
     - Checked, no failure. The 100 mV, 20 MHz supply square with cell 7 leading by 2%. x moves at
       most 9.6 mV above and 9.6 mV below its replica level, far from the 69 to 89 mV threshold, and
       the gate of the output device never goes more than 9 mV under the low supply level. The
       series source sees peaks of 0.33 to 0.40 uA of both signs on each edge, which cancel over a
       period. The net charge into y over any 50 ns period stays under 0.014 fC.
     - none
     - None.
     - psr bench, 0 false transitions at every corner. Scratch deck pp.sp at every corner, with the
       word at cell 7 alone throughout the square.
   * - H4
     - A 1% lead passes from cell 3 to cell 4 at 2 uA. The new winner's output rises within 2.0 to
       3.8 us, but the old winner's comparator stays high for 32.5 us at ss_cold, 29.3 us at tt and
       29.0 us at ff_hot, so the word reads MULTI all that time. x moves only 2.3 to 3.8 mV and the
       boost carries under 10 pA, so it gives no help. The old winner's z decays slowly towards a
       final level only 25 mV under VTH at ss_cold (44 mV at tt, 57 mV at ff_hot).
       SETTLE at its largest (1023 cycles, 20.5 us at 50 MHz) cannot cover this case.
     - degrades back-to-back decisions at 2 uA and SETTLE
     - The boost cannot reach this case because x hardly moves. Fixed under V1 below, with less
       capacitance on z, a shorter M1 and VTH nearer the winner's z.
     - handover bench, case swap_1pct, and the project row handover_low_level at every corner (V1).
   * - H5
     - The floor cell hands over to a 1% lead at 2 uA. Every input steps from 0 to 2 uA with cell 5 at
       2.02 uA. The seven other inputs rise above VTH with it and fall back only after 18.1 us at
       ss_cold, 13.3 us at tt and 12.3 us at ff_hot, so the word reads MULTI for that long. The boost
       peaks at 19 nA at ss_cold, 0.15 uA at tt and 0.4 nA at ff_hot, and takes no part. The bench's
       floor_to_low_level case uses a 25% lead and misses this.
     - degrades back-to-back decisions at 2 uA and SETTLE
     - Same cause as H4, fixed under V1 below.
     - handover bench, case floor_to_1pct, and the project row handover_low_level at every corner (V1).
   * - H6
     - Checked, no failure. Further hand-overs in the same sequence, with times at tt, ss_cold and
       ff_hot. A two-way tie at 12 uA formed from a 1% lead at 2 uA settles on MULTI in 0.53, 0.52
       and 0.56 us. The tie broken by a 1% lead takes 3.0, 3.6 and 3.0 us. Every input removed from
       that tie settles on the floor cell in 2.9, 3.6 and 1.7 us. A step from 2 to 20 uA with cell 0
       leading by 1% takes 3.4, 3.6 and 3.4 us, and a 1% swap at 20 uA takes 3.9, 4.0 and 3.7 us.
       Every case ends on the right word, but the 1% cases leave only 1 us against the 5 us aim.
     - none
     - None.
     - scratch deck hx.sp, every corner. The handover bench now holds a 1% lead at 10 uA for 8 us
       (level_1pct) and gives 2.59, 3.49 and 2.39 us for its 5 us cases, each set by inputs_removed.
   * - H7
     - Checked, no failure. Steady boost current and threshold at the replica level of x. With a lone
       winner at 2, 10 and 20 uA, x sits between 2.1 mV below and 1.2 mV above its replica level at
       tt, ss_cold, ff_hot, ff_hot_low, ff_hot_rc_high, ss_hot_low and ff_cold_low. The boost then
       carries 0.55 to 3.7 pA, the most at 85 C with ff devices. At -20 C the figure equals 1 pA per
       volt across the output device, which is ngspice's gmin, so the device current is below what
       the simulation resolves there. The threshold (10 nA into y) lies 63.2 mV (ff_cold_low) to
       92.0 mV (ss_hot_low) above the replica level across all ten corners. At ff_cold_low (63.2 mV)
       and ff_cold_high (66.3 mV) it falls under the design note's 69 to 88 mV, still 60 mV or more
       above the steady x. A few pA is under 1e-5 of the summed IbCG (0.54 uA). It is common to every
       cell, so it adds no offset and cannot move the resolve margin.
     - none
     - None. The design note's threshold table could add the crossing corners.
     - scratch decks leak.sp (operating point of the macro) at seven corners and thr.sp (y_boost
       alone, x swept, y at 0.8 V) at all ten.

Core layout and hand-over
-------------------------

After the first cut had landed, the plan's sections on the core layout, the hand-over and CI were read
against the specification and the landed netlists. The hand-over failure had been measured on the first
cut beforehand. Each row below gives the fix as built and the run that covers it. Figures marked
extracted come from the sign-off run named in the README, with the drawn core extracted (capacitance
only) and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - L1
     - Cell 7 steps from 9 to 11 uA after a seven-way tie at ss_cold. Seven old leaders fall about
       0.7 V and the winner rises about 0.8 V, so y must gain about 4.1 pC through the Miller
       capacitors from 0.54 uA of summed IbCG. Decisions 6 us apart gave 3 or 4 wrong words in 30 at
       each corner, and every input removed took about 8 us to reach the floor cell.
     - blocks back-to-back decisions and SETTLE
     - y_boost, a leaf block beside the core, drives up to about 4 uA into y while x sits 63 to 92 mV
       above its replica level, and a few pA otherwise. The cell is unchanged. Reviewed in H1 to H7.
     - handover bench and the project row handover_time (5 us) at every corner. Extracted: 2.59 us at
       tt and 3.49 us at ss_cold, set by every input removed settling on the floor cell, and 3.96 us at
       ff_hot, set by the change into the loser-take-all mode (2.39 us for every input removed). A 1% lead at 2 uA has its own row, handover_low_level (V1).
   * - L2
     - Cell 0 at the fed end of VSS leads cell 7 at the far end by 1%. About 100 uA along a 450 um,
       2 um met1 bus lifts the far sources 1.4 mV, a 1.4% offset that capacitance-only extraction
       cannot show.
     - blocks winner_1pct on silicon
     - The cell row's VSS is a strap of met1 and met2, both 10 um wide, joined by one via array and
       made a port at both ends of the core.
     - core layout note. The largest drop between two input M1 sources, computed from the drawn
       widths, is 33 uV with every input at 10 uA and 60 uV at 20 uA (237 uV if fed from one end).
       These figures were computed on the drawing before the low-level changes and were not
       recomputed after the core was redrawn; the VSS strap kept its widths.
       winner_1pct on the extracted core: 0 wrong words at every corner.
   * - L3
     - No row covered decisions back to back. The decision bench starts from an operating point and
       the function bench holds a 10 uA level in 17 us slots, so SETTLE taken from the decision time
       alone would be wrong.
     - blocks the datasheet's SETTLE rule
     - The handover bench changes its inputs every 6 us, so each case starts from the state that the
       one before left, and its figure is a row.
     - handover bench, as in L1, and handover_low_level for a 1% lead at 2 uA (V1). The model bench
       runs 20 input vectors in sequence on the model and the transistors (model_winner: 0 mismatches
       at every corner), and the datasheet gives the SETTLE rule from both rows.
   * - L4
     - The 40 offset samples took 93 to 183 s each (a 321-point DC sweep of the whole macro), about 87
       of the first cut's 102 CPU-minutes.
     - degrades CI time
     - The offset bench sweeps from -8% to 8% in steps of 0.5%, then 1% around the crossing in steps
       of 0.025%, 74 points in place of 321. Since the loser-take-all mode each sample runs both modes
       by bisection on operating points, six halvings a mode with the crossing interpolated in the last
       bracket (design note on the loser-take-all mode).
     - offset_sigma, extracted, 40 samples: 1.17% at tt (0.98% before the low-level changes), and
       lta_offset_sigma 0.76% on the same draws. The wall
       time of the clean-clone CI run is in the README.
   * - L5
     - MP1 and MP2 interdigitated with end dummies cannot come from the kit's generator, which draws
       one device a call with its own guard ring. A dummy M1 with its gate on y would be an extra
       device in LVS.
     - blocks the core layout and LVS
     - Single-finger generator calls without rings, abutted at the diffusion pitch inside one drawn
       n-tap ring, with a tap column at the row's centre (LU.3). Every dummy has all its terminals on
       VDD or VSS.
     - signoff run signoff/wta_core.toml: zero DRC errors (Magic's full rules and the kit's KLayout
       deck), LVS match of 184 devices and 29 ports (the core redrawn for the loser-take-all mode), and the layout fault (the mirror row placed one
       tile to the left) caught by LVS.

Low levels
----------

The plan's section on decisions at low levels was read against the built netlists and the design
notes. The failure had been measured beforehand on 30 input vectors that the project did not write,
in sequence on the extracted core. Figures marked extracted come from the sign-off run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - V1
     - A 1% lead changing hands at 2 uA. The new winner passes the old one only when their difference,
       moving from -dI R_z to +dI R_z on R_z (C_z + Cc), crosses zero, and the old winner then creeps
       in towards a level only 25 to 61 mV under VTH. The time constant was 13.9 to 16.6 us and the
       swap took 28 to 32 us. A VTH much nearer the winner slows the floor hand-over instead, because
       eight inputs arriving as a near-tie sit 70 to 110 mV under a lone winner.
     - blocks the 10 us low-level hand-over row
     - CZ from 0.5 to 0.25 pF, Cc from 1 to 0.5 pF with Rc from 250 to 400 kohm, M1 from W/L 7/7 to
       9.8/5, and the VTH replica from W/L 10/1 to 2.5/1. The time constant at 2 uA is now 6.8 to 8.2 us
       and VTH sits about 39 to 53 mV under the winner at 2 uA (development runs on the schematic). The
       depth was swept against both cases (design note on decisions at low levels, with each attempt).
     - handover bench, cases floor_to_1pct, swap_1pct and down_1pct (a 1% lead at 10 uA stepping down
       to a 1% lead on another cell at 2 uA), held 24, 14 and 14 us in sequence, and the project row
       handover_low_level (10 us, the worst of the three and, since the loser-take-all mode, of its two
       LTA cases) at every corner. Extracted, WTA cases: 8.01, 7.51 and 8.03 us at tt, ss_cold and
       ff_hot, each set by down_1pct; the row's figure is now the LTA swap, 9.77, 8.96 and 9.93 us. floor_to_1pct takes 3.77, 2.38 and
       4.31 us and swap_1pct 5.67, 5.27 and 6.06 us. Run once at the seven crossings of
       benches/crossings.toml before the loser-take-all mode, the worst was 9.03 us at ff_hot_rc_high
       (design note on the crossing runs).
   * - V1a
     - The 30 input vectors above (2 to 20 uA, leads of 1.5 to 25%), in sequence with 6 us a decision,
       gave 3 wrong words of 30 at tt, ss_cold and ff_hot, and 0, 1 and 0 with 10 us. Every miss was at
       2 to 3 uA with a 2 to 3% lead, and one read the previous winner alone.
     - blocks SETTLE at low levels
     - As V1.
     - Those vectors are not in the project and were not rerun. The project's own 20 vectors (the
       model bench's input vectors, 2 to 20 uA, leads of 1 to 25%), run back to back on the extracted core in development
       runs outside the benches: 1, 1 and 1 wrong words at tt, ss_cold and ff_hot with 6 us a
       decision, where the design before V1 gave 7, 7 and 5, and 0, 0 and 0 with 10 us, where it gave
       2, 3 and 2. The one miss at 6 us is the step from 10 to 2 uA with the 1% lead moving to another
       cell, the case of down_1pct, which reads the previous winner alone at 6 us and settles within
       the 10 us of handover_low_level.

Loser-take-all mode
-------------------

The third reading took the plan's loser-take-all section against the specification and the winner-take-all
netlists, before any of it was built (V2 to V5). Rows M1 to M4 are faults that the benches found while the
mode was being built. Each row gives the fix as built and the run that covers it. Figures marked extracted
come from the sign-off run named in the README, with the drawn core extracted (capacitance only) and the
other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - V2
     - In LTA the nine M1P sources feed from the cell row's VDD bus. As planned, 0.6 um of met1 over
       600 um (125 ohm) leaves the middle cells 0.78 mV low at 10 uA, a 2% offset that
       capacitance-only extraction cannot show.
     - blocks the LTA 1% row on silicon
     - VDD runs as a strap of met1 and met2, 13 um each, over the top of the cell row and is a port at
       both ends of the core, as VSS is.
     - Design note on the core layout: a resistive-line solution from the drawn widths gives 25 uV
       between input cells at 10 uA (0.06% at gm/I 25) and 44 uV at 20 uA. Extraction cannot show it,
       so no bench covers it; the strap as drawn passes DRC and LVS (184 devices,
       29 ports) in ``signoff run signoff/wta_core.toml``, and lta_offset_sigma, which does not see the
       drop, is 0.76% at tt.
   * - V3
     - In WTA an M1P switched off at its gate keeps its drain on z, and its junction and gate-drain
       capacitance couple the supply square onto z. A gate parked at VDD also pulls its charge out of y
       at each mode change.
     - blocks supply_square on silicon; degrades the mode change
     - M1P's mode switch MPD sits in its drain. In WTA its gate is parked at VPARK, which the replica
       stack now sets near 0.6 uA of M1P current (M4 below).
     - psr bench in both modes at every corner: 0 false transitions in both modes at tt, ss_cold
       and ff_hot (supply_square and lta_supply_square), extracted.
   * - V4
     - A mirrored sink in LTA has five offset terms, 1.47% at the planned sizes.
     - blocks the LTA offset row
     - The cascode MN0's drain is switched from MP1 to z in LTA, so only the M1P pair (360 um2 a device)
       remains.
     - offset bench, both modes on one draw per sample, 40 samples at tt, and the project row
       lta_offset_sigma (1.5%): 0.76% at tt, extracted, on the same 40 draws that give 1.17% in WTA.
   * - V5
     - With one input at zero the winner's M1P carries only its pin's leakage, where the loop has no
       damping.
     - blocks the LTA function rows whenever an input is at zero
     - A 1 uA sink on every z in LTA (MSNK, 8/4 on VSNK).
     - loop bench in LTA at 10, 20, 2 and 1 uA and with one input at zero, and the function slot
       "LTA, input 5 at zero": phase margin 75.7, 84.2 and 67.2 deg at 10 uA and 66 deg or more at 20, 2 and 1 uA
       (tt, ss_cold, ff_hot, schematic). With the winner's input at zero the margin is 33, 39 and
       28 deg: damped, but thin, and judged by no row. The function slot reads cell 5 at every corner
       and at 1.4 V (function_corners and low_supply_1v4 0).
   * - M1
     - MPD, M1P's drain switch, at L = 0.15 um leaked enough in WTA to halve the separation of a 1% lead
       at ff_hot; at L = 0.5 um it cascoded M1P in LTA and raised R_z.
     - blocks winner_1pct at ff_hot
     - MPD at W/L 40/0.25.
     - resolve bench in both modes at every corner: winner_1pct and lta_winner_1pct 0 wrong words at every corner, extracted,
       with resolve margins of 66, 59 and 73 mV in WTA and 76, 66 and 89 mV in LTA.
   * - M2
     - With y_boost as in WTA, the LTA decision bench rang (three toggles of comparator 7, up to
       5.7 us at ss_cold). Held off in LTA instead, a change into LTA and a step down in level left every
       comparator high for 10 to 25 us, because y then rose only at the LTA quarter of IbCG against the
       losers' Cc.
     - blocks the LTA decision and hand-over rows
     - M1P parked low (M4), and in LTA a quarter of y_boost's reference (the same threshold ratio as in
       WTA) driving one of MOUT's four fingers, about 0.25 uA. Two fingers rang again (design note on
       the loser-take-all mode, with each attempt).
     - decision_lta bench and the rows lta_decision_time and handover_time at every corner: 1.08, 1.19 and 0.95 us for lta_decision_time and 1.72, 2.40 and 3.96 us for
       the LTA cases of handover_time at tt, ss_cold and ff_hot, extracted.
   * - M3
     - Twelve ceiling units of 8/2 held the ceiling at 25.7 to 26.1 uA of pin current, not 24 uA, so an
       input at 25 uA could still win.
     - blocks the function row's ceiling case
     - Eleven units.
     - function bench, slot "LTA, every input at 26 uA", and the handover case lta_ceiling: NONE read at every corner and at 1.4 V (function errors 0), and lta_ceiling
       settles in 1.72, 2.40 and 1.59 us, extracted.
   * - M4
     - At a change into LTA the M1P gates, parked at the 10 uA level, took y's lower WTA level by charge
       sharing and the common current doubled for a hundred nanoseconds, so every z rose to the rail.
     - blocks the mode change
     - VPARK set by M39 at W/L 1/20, so M1P parks near 0.6 uA, under every input. The common current
       then starts low and the loop pulls y down, its fast direction.
     - handover bench, cases mode_to_lta and mode_to_wta, in the row handover_time: mode_to_lta 1.69, 1.11 and 3.96 us and mode_to_wta 1.54,
       1.16 and 0.22 us at tt, ss_cold and ff_hot, extracted; mode_to_lta at ff_hot is the worst case of
       handover_time there.

Clear phase at START
--------------------

The fourth reading took the plan's section on a decision that forgets the last one against the built
netlists, benches and results, after the loser-take-all mode had landed (W1 to W5). W1 was checked by
emulation before anything was built, which moved the clear phase from the ceiling cell to a pull-up on y.
W6 is the failure that prompted the reading. Figures come from the start bench, the rows named, the
sign-off run named in the README, and the design note on the clear phase, with the drawn core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - W1
     - LTA at ss_cold, a 1% lead at 2 uA in one cell, then START with a 1% lead at 2 uA in another. With the
       ceiling cell made to win, the inputs' z fall only as fast as y rises, and y's only pull-up in LTA is
       about 0.39 uA against the charge that the falling z pull out of it through their Cc, so a 1 us clear
       leaves the old winner's lead in place.
     - blocks start_low_level in LTA
     - A switch from VDD onto y (MCLR, 4/0.5 pfet in y_boost) while CLEAR is high, far stronger than the
       tails' summed current through MCG, so y goes to VDD, every M1P turns off (every M1 on in WTA) and
       every z falls to VSS. CLEAR lasts 30 cycles (0.6 us), chosen from the start bench against 50 cycles.
     - start bench, row start_low_level, every corner: 6.03, 6.68 and 6.14 us at tt, ss_cold and ff_hot
       against 10 us, with y within 0.07 V of VDD and both contenders' z at 0.21 V or less at CLEAR's fall in every
       case that keeps its mode.
   * - W2
     - A floor step made by switching 29 added bias units in their gate line kicks the floor mirror's gate
       and both VCASN legs, and reconnecting the ceiling units' gates dips VSNK and VBN at each release.
     - blocks start_low_level in WTA if the floor step is used
     - No floor step and no added bias units: the pull-up on y clears both modes, and no bias line is
       switched by CLEAR.
     - start bench, bias lines printed through CLEAR's edges: VBN moves 20 mV or less in every case that
       keeps its mode, VCASN 19 mV or less in WTA (design note on the clear phase).
   * - W3
     - A clear phase that makes the ceiling cell win on its own 1 uA sink puts the LTA loop in the
       zero-input state (28 to 39 deg), and the loop bench breaks only cell 0's loop.
     - degrades; moot with the pull-up on y
     - The clear phase does not use the ceiling cell. The margin at zero input is a row of its own,
       lta_loop_zero_input, not built in this release.
     - loop bench, row lta_loop_zero_input: 33, 39 and 28 deg at tt, ss_cold and ff_hot (schematic),
       open in signoff/pending (row L3 below).
   * - W4
     - START with a change from WTA into LTA: VSNK, grounded in WTA, joins VBN, which dips about 0.2 V and
       recovers in 1.3 to 2 us, longer than the clear.
     - degrades start_low_level
     - None needed. The mode changes at CLEAR's rise and the case settles within the row. VSNK biased in
       both modes with the sinks switched in their drains was not built.
     - start bench, cases lta_after_wta and wta_after_lta, every corner: VBN dips 152 to 171 mV at the
       change into LTA and is back within 10 mV 1.7 to 2.2 us after START; the cases settle in 6.03, 6.68
       and 5.47 us (into LTA) and 5.60, 4.65 and 6.14 us (into WTA). At the change into LTA every z still
       stands at 1.35 to 1.50 V at CLEAR's fall, held up by the input mirrors' diode charge (design note
       on the clear phase).
   * - W5
     - M1P halved in width to cut the capacitance on z: at 25 uA, ss_cold and 1.5 V y falls to about
       0.38 V, leaving MCG about 0.11 V.
     - minor
     - Tried, not kept: with W halved the LTA step-down gained 0.1 us at ss_cold and the margin at zero
       input 8 to 10 deg, and y - x in the ceiling case at ss_cold fell from 0.205 to 0.170 V (design
       note on loser-take-all at low levels). M1P keeps W = 360 um.
     - handover bench, row lta_step_down_low_level, open in signoff/pending (row L1 below).
   * - W6
     - Thirty loser-take-all vectors that the project did not write (2 to 22 uA, leads of 1.5 to 25%), in
       sequence on the extracted core, gave 3 wrong words of 30 at each corner with 6 us a decision and 1
       with 10 us, each a step down in level read as the previous winner alone.
     - blocks any chip that reads one decision per START
     - CLEAR at every START (W1).
     - The thirty vectors are not part of the project and were not rerun here. The start bench holds the
       same mechanism in both modes: a 1% lead at 2 uA after a 1% lead at 10 uA, a 25% lead at 20 uA, the
       floor or ceiling cell, a 1% lead at 2 uA and a word of the other mode, each in another cell, with
       wrong_words 0 and start_low_level 6.68 us at worst.
   * - W7
     - SETTLE counts at 10 uA and over, from input steps with CLEAR low, latch MULTI from START.
     - degrades SETTLE
     - None in the circuit; the datasheet marks them.
     - function bench, SETTLE 252 (function_typical, function_corners): 0 wrong words.

Loser-take-all at low levels
----------------------------

The fifth reading took the loser-take-all mode used without its logic, with CLEAR low, and the loop
with the winner's input at zero. Figures come from the sign-off run named in the README, the crossing
runs and the design note on loser-take-all at low levels, with the drawn core extracted unless noted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - L1
     - LTA twin of down_1pct: the smallest input 1% under the others at 10 uA, then another cell 1%
       under the others at 2 uA. A loser 1% above the winner at 10 uA runs down to 0.3 to 0.6 V,
       because MPD, its gate at VSS, saturates under about 0.8 V and turns cascode under M1P, and the new
       winner must then climb that far on its 20 nA lead.
     - degrades the macro used without its logic
     - An nfet beside MPD (MND, low threshold) kept the losers within 0.23 V and took the case to 7.1
       and 7.6 us at tt and ff_hot (schematic) and 11.0 us at ss_cold (extracted), but it was taken out
       again (L4). A loser clamp on its own switched bias line was
       not built.
     - handover bench, case lta_down_1pct, row lta_step_down_low_level: 16.2, 15.3 and 16.1 us at tt,
       ss_cold and ff_hot against 10 us, open in signoff/pending.
   * - L2
     - handover_low_level keeps too little room: the LTA 1% swap at 2 uA takes 9.93 us at ff_hot.
     - minor
     - MND took it to 7.6 us at ss_cold (extracted) and under 6 us at tt and ff_hot (schematic), and
       went with L4.
     - handover bench, row handover_low_level: 9.77, 8.96 and 9.93 us, so 0.07 us to spare at ff_hot,
       under the 0.5 us sought. Open; SETTLE for the macro with its logic is counted from CLEAR's fall
       and held by start_low_level.
   * - L3
     - The LTA loop with the winner's input at zero: its M1P carries its sink alone while the winner
       drives x by itself, so the second pole (50 to 90 kHz) sits under the crossover (about 330 kHz).
     - degrades nearest-class decisions on an exact match
     - Tried: less gate on y, a larger matched sink, less IbCG in LTA, Rc, M1P's L. Only a 3 uA sink
       with W halved reached 50 deg at every corner, and it cut the 1% separation at 2 uA, ss_cold, from
       169 to 58 mV. Not built.
     - loop bench, row lta_loop_zero_input: 33, 39 and 28 deg, open in signoff/pending. The function
       bench's slot with input 5 at zero reads right at every corner.
   * - L4
     - MND removed the cascode that also set the LTA 1% separation at 10 uA. At ff, 1.5 V, -20 C with low
       resistors and capacitors the winner's z fell 1.4 mV under VTH and no bit was high.
     - blocks the LTA decision at a 1% lead
     - MND taken out.
     - resolve bench at the crossings, on the revision with MND and without it (design note on
       loser-take-all at low levels, design note on the crossing runs).
   * - L5
     - y_boost in WTA at ss_cold: MSWB's gate at VDD loses its drive once y rises over about 0.7 V, so
       MOUTB gives about 1.4 uA with y at 0.8 V, not the 3.9 uA that it gives at tt and ff_hot.
     - minor
     - None in this release. The size comment gives the figures.
     - Found by operating points of y_boost with the bias tree, replica and mode buffer at ss_cold,
       x stepped 0.2 V over its replica level (development deck, schematic). handover bench, row
       handover_time: 3.49 us at ss_cold against 5 us, met.
   * - L6
     - The LTA sink MSNK, half a tail unit, sinks 1.3 to 1.5 uA at the winner's z, not 1 uA, since it
       runs at a far larger VDS than the tails.
     - minor
     - None needed: the ceiling cell has the same sink, so NONE still means no input under the
       ceiling. The size comment gives the figures.
     - Found by operating points of the resolve bench's LTA case at tt, ss_cold and ff_hot
       (development decks, schematic). function bench's ceiling slot, every corner, met.
   * - L7
     - At the crossing ss, 1.98 V, -20 C the LTA ceiling cell hands over to a 1% smallest input at 2 uA
       in 11.43 us, over handover_low_level's 10 us.
     - degrades the macro used without its logic
     - None in this release. MND took every LTA case at 2 uA under 8.3 us at the crossings, and went
       with L4.
     - handover bench at the crossings (design note on the crossing runs). Open, listed there and in
       the README; the row is met at the sign-off corners.
   * - L8
     - At the crossing ff, 1.98 V, 85 C with high resistors and capacitors the LTA ceiling case (every
       input at 26 uA) ends with an input high, not the ceiling cell.
     - degrades NONE in LTA at one crossing
     - None in this release. It fails with and without MND. The ceiling's eleven units against the
       array's output at that crossing were not examined further.
     - handover bench at the crossings. Open, listed in the design note on the crossing runs and the
       README; the function bench's ceiling slot reads NONE at the sign-off corners.

   * - M1
     - At a 25% lead at 10 uA in WTA the winner's z overshoots to 1.46 V and rings back 54 to 60 mV
       under VTH at tt and ff_hot, so its comparator falls and rises again and the decision takes
       1.72 and 1.19 us, longer than at a 10% lead (0.77 and 0.65 us).
     - degrades SETTLE at large leads, inside decision_time's 5 us
     - None in the circuit. The SETTLE rule takes the transistors' figure at leads over 10%, and the
       model gained y_boost's lag, which makes it ring, though less deep (32.6% fast at tt).
     - make points, extracted core (design note on the transistor points).
   * - M2
     - In LTA the net current into y with x well over its replica level is 0.13 uA at tt against
       0.61 uA in WTA, as if about 0.45 uA were sunk from y in that mode.
     - minor, slows y's rise in LTA
     - None; not traced. The model takes the measured current.
     - Found by the LTA block deck of the model bench (design note on the model).
   * - M3
     - With one common-gate slope for x's law, the model's x fell only to 0.10 V with every z low after
       CLEAR in LTA, where the held x of the block deck takes no current at 0.06 V, so y came down
       from VDD at 2.8 uA in place of about 7 uA and the logic bench's LTA words read no bit.
     - breaks the model's LTA decisions after CLEAR
     - The common-gate devices' share of the tails has its own slope s_x, fitted where they take the
       whole tails.
     - logic bench around the model in both modes: 0 failures.

Whole macro drawn
-----------------

The rows below were found when the blocks around the core were drawn and the macro was placed and
extracted as one (design note on the macro layout).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - D1
     - With every block extracted, handover_low_level read 10.07 us at ff_hot, over its 10 us. The
       LTA swap of a 1% smallest input at 2 uA creeps through VTH at about 27 mV/us, and each
       comparator's output node (ota) kicked z back through the input pair's layout. Runs at ff_hot
       with one block at a time extracted: 10.04 us with only the comparator extracted and 9.93 us
       with every block but the comparator. Dropping the 0.76 fF of wiring between INP and ota from
       the extracted comparator gave 9.96 us.
     - blocks handover_low_level
     - INP drives the pair's diode side (M2) and INN (VTH) the output side (M1), so the output
       node's swing kicks VTH, which is decoupled and common to nine comparators, rather than z. A
       minimum inverter (M8, M9) restores the output's sense.
     - handover bench on the extracted macro at every corner (handover_low_level): 9.57, 8.25 and
       9.88 us; the comparator's own rows at every corner (comparator_offset, comparator_delay):
       -0.58, 1.95 and -1.56 mV, 40, 40 and 45 ns (sign-off run of 3e54510).
   * - D2
     - The macro's GDS lost the mode buffer's gate contacts after the macro's script had loaded
       the blocks on Magic's 10 nm grid and written them back.
     - blocks LVS of the macro
     - Every layout script starts on the 5 nm grid, and the macro's script saves only its own cell
       (design note on the layout grid).
     - LVS of every drawn block and of the macro in its own configuration.
