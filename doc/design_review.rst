Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each fault below
was shown on a concrete case. A second reading added S1 and S2. Each row names the bench or run that
covers the case and its present result. Results are from the schematic at the corners tt, ss_cold and
ff_hot, in the run named in the README's results table.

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
       with the VDS of MN0, at each corner. At ss_cold a settled lone winner has x at 0.28 V, z at 1.07 V, 0.43 V across MP2 and the pin at 0.24 V. With one input at 20 uA the pin sits at 0.21 V but MN0 keeps only 50 mV, so it is in triode there (design note, left for the corner work).
   * - R4
     - The plan's PMOS mismatch constant was low (5 against 5.86 mV um). With 40 um2 mirrors the
       cell-to-cell sigma comes to about 1.45% against 1.5%.
     - blocks offset_sigma
     - Mirror PMOS near 275 um2 each, M1 near 50 um2, design target 1.1% sigma.
     - offset bench, 40 samples at tt. 0.94% sigma at tt. Mirror PMOS grew to 480 um2 each because 275 um2 gave 1.38% at ss_cold.
   * - R5
     - With Cc from y to every z, the second pole over the unity-gain frequency stays under gm1/(8 G1)
       whatever Cc is. The reference's 4:1 split of the tail gives G1 above gm1 and the loop oscillates.
     - blocks loop_phase_margin
     - IbCG of a few tens of nA a cell so that G1 stays near gm1/12, Cc of 1 pF or less.
     - loop bench at every corner, also printing the margin at 2 uA and with the losers 1% below.
       84 to 101 deg at 10 uA, 71 deg or more at 2 uA. A series resistor with each Cc and IbCG of 60 nA were needed.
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
     - decision bench at every corner. 0.93 to 1.39 us. Hand-overs 6 us apart (handover bench, with y_boost feeding y while x sits above its replica level) take 2.2 to 3.3 us, every input removed 2.5 us at ss_cold. The function bench keeps SETTLE of 150 cycles.
   * - R8
     - The settling counter held at zero while idle, so VALID rose after reset without START, SETTLE of 0
       never fired, and synchroniser flops without reset put X on ONE_HOT.
     - blocks logic_bench
     - BUSY set by START and cleared by one latch, SETTLE of 0 latching on the first synchronised
       sample, START while BUSY restarting with VALID low, every flop reset.
     - function bench (VALID low after reset, before the first START). The logic bench and the reset
       test are not built yet and stand in the pending list.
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
     - .ci/run prints its wall time: 560 s on 8 cores in the last clean-clone run of 2026-12-24, resolve,
       the fault rerun and every bench at three corners included. The model and the flow are not built yet.
   * - S1
     - An eight-way tie can leave all nine comparator bits low. NONE needs the floor bit and MULTI needs
       two input bits, so VALID would rise with ONE_HOT at 0 and INDEX 0, reading as class 0.
     - blocks function rows
     - MULTI is also asserted when all nine synchronised bits are zero, with INDEX 0. VTH sits near
       1/18 of the winner's M2 current density, below the eight-way tie level.
     - function bench, slot "eight-way tie". MULTI read correctly at every corner.
   * - S2
     - The decision bench took the last comparator crossing in its record, so old leaders still high at
       the end of a short run gave a short, passing time.
     - blocks decision_time
     - The figure fails unless the final word is cell 7 alone, the record runs 20 us past the step, and
       the reported time is the last crossing into the final state, so the word holds from then on.
     - decision bench and its measurement tests. Applied.
