# Hand-over boost on y

When the winner changes, the old leaders fall and pull charge out of y through their Cc. The new winner's z lifts x at the same time, so every MCG turns off and y is left with the summed IbCG (about 0.54 uA). Before the fix, x and the winner's z stayed high for 10 to 20 us after a change at ss_cold, and a decision that followed within 6 us started from that state. Removing every input was the worst case. y first collapses through MCG, then the floor cell's z rises at its 1 uA and lifts x, and y recovers only at IbCG while every z falls through its Cc.

A clamp on x does not help, because the overshooting z follows C dz/dt = I_in - I_M1(y). What helps is current into y while x sits well above its replica level, which is what y_boost adds. wta_cell and input_mirror are unchanged.

## y_boost

y_boost is a leaf block of six devices beside the core, on X, Y, VMCG and VBN.

- MSENSE is eight MCG wide, with its gate on VMCG and its source on x, so it carries about ten IbCG (0.65 uA) at the replica level of x.
- MLOAD and MCOPY mirror that current sixteenfold onto node drive, against the 1 uA of MREF. At steady x, MCOPY wins by ten times, drive sits at VDD and MOUT is off.
- When x rises 70 to 90 mV above its replica level, the copy falls under MREF. MDIODE then takes the difference and MOUT, four MDIODE fingers, drives up to 4 uA into y.
- As soon as the winner's z brings x back down, drive returns to VDD. The common-gate stage is thus class AB, and the small-signal loop is unchanged apart from loading.

The threshold is a current ratio against the MCG replica that sets VMCG, so it tracks process, supply and temperature. The table comes from DC sweeps of y_boost alone, with x forced, VMCG and VBN from the bias tree and replica stack and y held at 0.8 V (development deck, schematic).

| Corner | x replica level | 10 nA into y | 1 uA into y | Full boost | At the replica level |
|---|---|---|---|---|---|
| tt | 0.277 V | +78 mV | +90 mV | 3.77 uA | 1.0 pA |
| ss_cold | 0.283 V | +69 mV | +80 mV | 3.48 uA | 0.7 pA |
| ff_hot | 0.259 V | +88 mV | +101 mV | 3.99 uA | 3.5 pA |

The table and the description above predate the mode switches. y_boost has since gained MREFB and MOUTB, which add three quarters of the reference and three MOUT fingers in WTA only, through MSWR and MSWB, and MCLR for the clear phase. The drawn block's own bench (design note on the y_boost and mode buffer layouts) puts the half-current point 87.5, 68.6 and 105.8 mV above the level that VMCG sets at tt, ss_cold and ff_hot, with a full WTA boost of 1.20 uA at ss_cold, where MSWB's gate drive runs short at 1.5 V and -20 C, against 4.4 to 4.6 uA at the other corners (extracted block).

The design review's sweeps of the same block over all ten corners of the crossing runs put the 10 nA point between +63.2 mV (ff, 1.5 V, -20 C, low resistors) and +92.0 mV (ss, 1.5 V, 85 C) above the replica level. The currents at the replica level at -20 C equal ngspice's gmin of 1 pA per volt across MOUT, so the device current there is below what the simulation resolves.

A small lead at a low level is not helped. A 1% lead changing hands at 2 uA moves x by only a few mV, so the boost stays off and the old winner's z falls at its own 20 nA of excess current (29 to 33 us above VTH, review row H4). The boost was left as it is for that case. Less capacitance on z, a shorter M1 and VTH nearer the winner brought it under 6 us, and the project row handover_low_level holds it (design note on decisions at low levels).

The block draws about 1 uA more from the supply (bias bench, 50.1 to 51.1 uA at tt). MSENSE takes its 0.65 uA from the winner's follower, which lowers the winner's z by 2 to 3 mV, so the resolve margin drops by the same amount.

With ngspice's default trapezoidal integration, an ammeter in series with MOUT reads up to 0.2 uA for tens of microseconds after a boost pulse, while x and y stay at their operating points. The reading vanishes with Gear integration, and the hand-over times agree within 0.01 us (development runs at ss_cold), so it is an integration artifact and not a current into y.

## Hand-over bench

The handover bench changes the inputs every 6 us, so each case starts from the state that the one before left behind. handover.time_us is the worst time from an input change to a comparator word that equals the expected one-hot and stays so to the end of its window. A word that is still wrong at the end of a window fails the run.

| Case | Inputs after the change | Expected winner |
|---|---|---|
| lead_swap | cell 5 at 20 uA, the others at 16 uA (cell 0 led before) | cell 5 |
| inputs_removed | every input at 0 | floor cell |
| floor_to_low_level | cell 2 at 2.5 uA, the others at 2 uA | cell 2 |
| level_up | cell 6 at 20 uA, the others at 16 uA | cell 6 |
| level_down | cell 1 at 2.5 uA, the others at 2 uA | cell 1 |

## Attempts

Every figure below is from `signoff sim` of the handover and loop benches at tt, ss_cold and ff_hot on the schematic. The margin is loop.pm_2ua_deg.

| Attempt | Change | handover.time_us (tt, ss_cold, ff_hot) | Margin at 2 uA (tt, ss_cold, ff_hot) | Rows moved |
|---|---|---|---|---|
| 0 | none | 4.91, not settled, 3.52 | 80.4, 89.7, 70.5 deg | handover_time fails at ss_cold, where inputs_removed still reads the old winner (100100000) after 6 us. loop_phase_margin 94.2, 100.1, 83.1 deg |
| 1 | y_boost with MSENSE 8/2, MLOAD 4/0.5, MCOPY 40/0.5, MREF 1/2, MDIODE 1/0.5, MOUT 16/0.5 | 3.22, 4.63, 2.40 | 78.7, 87.8, 69.1 deg | loop_phase_margin 92.6, 99.5, 81.4 deg |
| 2 | MSENSE 16/2, MLOAD 2/0.5, MCOPY 32/0.5 in 16 fingers, MREF 4/2, MDIODE 2/1, MOUT 8/1 in 4 fingers | 2.73, 3.33, 2.18 | 77.2, 86.0, 67.8 deg | loop_phase_margin 91.1, 98.6, 79.8 deg |
| 3 | attempt 2 with MSENSE 8/2 | 2.90, 3.46, 2.40 | 78.7, 87.8, 69.1 deg | loop_phase_margin 92.6, 99.5, 81.4 deg |

In attempt 1 the 1 um wide MREF and MDIODE carried far less than their share, and the boost peaked near 0.7 uA at ss_cold (development run). Attempt 2 moved every mirror to equal fingers and a 1 uA reference.

We keep attempt 2. Attempts 1 and 3 share MSENSE at 8/2 and give the same margins, so the 1.3 to 1.8 degrees that attempt 2 gives up against attempt 3 come from the gate capacitance of MSENSE on x. Every margin stays far above the 50 degrees of the loop row. Attempt 2 gives the shorter hand-over and keeps the threshold further from steady x. The worst figure is now 3.33 us (level_down at ss_cold) against the 5 us aim.

Figures of the final design against attempt 0, from the decision, resolve, psr and bias benches at the same three corners, with attempt 0 in brackets:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision.time_us | 1.04 (1.13) | 1.35 (1.39) | 0.86 (0.93) |
| resolve.margin_mv | 136.0 (138.6) | 125.9 (128.1) | 151.7 (154.5) |
| bias.current_ua | 51.1 (50.1) | 50.1 (49.1) | 51.6 (50.5) |
| psr.false_transitions | 0 (0) | 0 (0) | 0 (0) |

resolve.wrong_1pct and wrong_0p5pct stay at 0 on every corner. The function bench at ss_cold gives 0 errors, at 1.5 V and at 1.4 V, 0 C.

The offset bench was not run. It settles every point by a DC sweep, where x sits at its replica level and y_boost carries a few pA, so only the 0.65 uA that MSENSE takes from the follower, common to every cell, reaches the sweep.

## Remaining limits

Neither of the two slowest cases is limited by y any more.

- level_down (3.33 us at ss_cold) is set by the 0.5 uA lead at 2 uA, which lifts the new winner's z at about 0.3 V/us.
- inputs_removed (2.52 us at ss_cold) is set by the floor cell. Its z starts near 0 V and rises at 1 uA over Cc and CZ (1.5 pF) before x rises and the boost starts.
