# gopal-argmax

gopal-argmax is an eight-input current-mode winner-take-all macro for the sky130 process. It finds the largest of eight class-match currents and reports it as a one-hot word and a 3-bit index, with flags for no winner and for several winners. A loser-take-all mode, chosen by the logic's LTA input with each START, reports the smallest input instead, for minimum-distance classification, where the template array gives a distance current per class and the nearest class has the smallest. It is meant for an always-on pattern classifier, fed by an analog template-match array and read by a digital core.

The array is Lazzaro's two-transistor cell with a common-gate stage added to every cell (MCG, biased at VMCG with its own current IbCG), after "Low Voltage Lazzaro's WTA with enhanced loop gain" (Molinar-Solis et al., section 3). The extra stage breaks the stack of two gate-source drops in the loop, so the macro runs from 1.5 V on standard-threshold devices, and it multiplies the loop gain by the stage's gm ro. A ninth floor cell, fed a fixed 1 uA, wins when no input is above it.

In the loser-take-all mode (LTA) each cell's input is sunk from its z (the cascode's drain is switched from the input mirror's diode to z), and every z is sourced one common current through a PMOS M1P per cell with its gate on y, so only the smallest input can hold its z up. The follower, the common-gate stage, VTH and the comparators are those of the winner-take-all mode (WTA), so the winner is always the highest z. Every z gets a 1 uA sink in LTA, and the floor cell becomes a ceiling cell that sinks about 24 uA, so NONE then means that no input is under the ceiling. The design note on the loser-take-all mode gives the failures met on the way and their fixes.

Every START begins with a clear phase. The logic raises CLEAR for 30 clock cycles (0.6 us at 50 MHz), an inverter on VDD in the mode buffer turns on a switch from VDD onto y (MCLR, in y_boost), and with y high every z falls to VSS in either mode. The decision then starts with every cell a loser, so it does not depend on the word before it, and the SETTLE count runs from CLEAR's fall. Without the clear phase a continuous-time winner-take-all keeps a memory of its last winner, and after a step down in level the old winner can still be read as a clean result. With CLEAR held low the macro works as before, as a continuous-time array. The design note on the clear phase gives the sizes, the length of CLEAR and what it leaves behind at a change into LTA.

```
 IIN0..7 --> [input mirrors] --z0..7--> [array: 8 cells + floor/ceiling cell] --> [9 comparators] --WIN[7:0], WIN_FLOOR--> [wta_decode] --> ONE_HOT, INDEX, VALID, NONE, MULTI
 IBIAS ----> [bias tree] --> tails, IbCG, floor or ceiling current, 1 uA sinks, comparator tails, VCASN
                   '-----> [replica stack] --> VMCG, VTH, VPARK
 LTA, with START --> [wta_decode: mode flop] --MODE--> [mode buffer on VDD] --> WTAH, LTAH to every mode switch
 START --> [wta_decode: clear count] --CLEAR--> [mode buffer on VDD] --CLRL--> [y_boost: MCLR] --> y to VDD
```

## Results

Every locked row of the specification and every project row, as printed by `signoff run signoff/wta.toml` (SIGNOFF OPEN, with only lta_step_down_low_level and lta_loop_zero_input failing, both in `signoff/pending`), and the rows of the drawn blocks and the macro in their own configurations (each SIGNOFF PASS), in the `.ci/run` of 2026-12-26 on a fresh clone of commit 3e54510 (sign-off spec check 1272 s, planted faults 363 s, CI 1649 s on 8 cores, empty HOME). Every locked row passes. The whole analog macro is drawn (design note on the macro layout) and extracted from its layout with capacitance only, and every bench of signoff/wta.toml simulates that netlist, except loop, which the specification keeps on the schematic: it builds its cells from the schematics of input_mirror and wta_cell and takes the bias tree, replica stack, mode buffer and y_boost as extracted. Each drawn block is also checked alone in its own configuration (DRC in Magic's full rules and the kit's KLayout deck, LVS, and its own rows at the three corners). Rows named lta_ are the loser-take-all mode's, and are project rows. The datasheet (`doc/datasheet.md`) gives the same figures with the operating conditions and the model's curves.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_typical: wrong words, indices or flags, whole macro with its logic, both modes | 0 | 0 | | | extracted macro | met |
| function_corners: the same at every corner | 0 | 0 | 0 | 0 | extracted macro | met |
| winner_1pct: wrong words of 8 cases, each cell leading by 1% at 10 uA | 0 | 0 | 0 | 0 | extracted macro | met |
| offset_sigma: cell-to-cell offset at 10 uA, sigma of 40 samples | 1.5 % | 1.24 % | | | extracted macro, its own mismatch | met |
| decision_time: 9 to 11 uA step to settled comparator outputs | 5 us | 0.76 us | 0.91 us | 0.65 us | extracted macro | met |
| loop_phase_margin: winner loop at 10 uA | 50 deg min | 79.7 deg | 83.4 deg | 79.3 deg | schematic cells, extracted bias blocks | met |
| supply_square: false transitions, 100 mV 20 MHz square, 2% lead | 0 | 0 | 0 | 0 | extracted macro | met |
| bias_current: supply less twice the inputs, 1.8 V | 120 uA | 35.1 uA | | | extracted macro | met |
| handover_time (project row): input or mode change to a settled, correct word, seven WTA hand-overs, then a change into LTA, a 25% smallest input changing hands, every input over the ceiling, a step up to a 1% smallest input at 10 uA and the change back, in sequence | 5 us | 2.95 us | 4.13 us | 4.48 us | extracted macro | met |
| handover_low_level (project row): the same for three WTA 1% cases at 2 uA and two LTA 1% cases at 2 uA in the same sequence | 10 us | 9.57 us | 8.25 us | 9.88 us | extracted macro | met |
| start_low_level (project row): START to a settled, correct word through the clear phase, a 1% lead at 2 uA after five different previous words in each mode, the logic in the loop | 10 us | 5.86 us | 6.78 us | 5.52 us | extracted macro | met |
| lta_winner_1pct: wrong words of 8 cases, each cell 1% under the others at 10 uA | 0 | 0 | 0 | 0 | extracted macro | met |
| lta_offset_sigma: the same pair's offset in LTA, on the same 40 draws | 1.5 % | 0.95 % | | | extracted macro, its own mismatch | met |
| lta_decision_time: 11 to 9 uA step to settled comparator outputs | 5 us | 1.08 us | 1.20 us | 0.95 us | extracted macro | met |
| lta_loop_phase_margin: loop at 10 uA in LTA | 50 deg min | 77.8 deg | 86.2 deg | 69.2 deg | schematic cells, extracted bias blocks | met |
| lta_supply_square: false transitions, the smallest input 2% under the others | 0 | 0 | 0 | 0 | extracted macro | met |
| lta_bias_current: supply less the summed pin current in LTA, 1.8 V | 120 uA | 49.6 uA | | | extracted macro | met |
| lta_step_down_low_level (project row): LTA with CLEAR low, the smallest input 1% under the others at 10 uA, then another cell 1% under the others at 2 uA | 10 us | 16.0 us | 14.8 us | 15.9 us | extracted macro | missed, in `signoff/pending` |
| lta_loop_zero_input (project row): LTA loop with the winner's input at zero, the others at 2 uA | 50 deg min | 34.6 deg | 40.9 deg | 29.6 deg | schematic cells, extracted bias blocks | missed, in `signoff/pending` |
| model_decision_time: model's decision time against the transistors' | 20 % | 1.60 % | 1.43 % | 1.68 % | model against extracted macro | met |
| model_winner: model winner mismatches over 20 vectors | 0 | 0 | 0 | 0 | model against extracted macro | met |
| lta_model_decision_time (project row): the same on the LTA decision stimulus | 20 % | 4.16 % | 4.50 % | 3.57 % | model against extracted macro | met |
| lta_model_winner (project row): model winner mismatches over 20 LTA vectors, six with the smallest input at or under 3 uA | 0 | 0 | 0 | 0 | model against extracted macro | met |
| logic_bench: logic benches around the model in both modes and on forced words, and the reset test, failures | 0 | 0 | | | RTL in Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_routed: slow and fast library corners, 5% derate | 0 ns, 0 ns, 0 | 9.28 ns, 0.142 ns, 0 | | | routed logic (ORFS) | met |
| logic_gds_drc (project row): errors of the kit's KLayout DRC deck in the routed logic's GDS | 0 | 0 | | | routed logic (ORFS) | met |
| core_separation (project row, core alone): leader's z over every other z at a 1% lead | 150 mV min | 209 mV | 169 mV | 235 mV | extracted core | met |
| comparator_offset (project row, comparator alone): INP less INN at the trip, nominal devices | 10 mV either way | -0.58 mV | 1.95 mV | -1.56 mV | extracted comparator | met |
| comparator_delay (project row, comparator alone): 100 mV under VTH to 40 mV over and back, slower edge | 0.5 us | 0.040 us | 0.040 us | 0.045 us | extracted comparator | met |
| bias_tree_ratio (project row, bias tree alone): worst output against IBIAS times its ratio | 12 % | 6.18 % | 1.39 % | 8.71 % | extracted bias tree | met |
| bias_tree_ceiling (project row, bias tree alone): ceiling current with its z at 1.0 V | 21 to 25.5 uA | 24.23 uA | 24.38 uA | 24.12 uA | extracted bias tree | met |
| replica_vmcg (project row, replica stack alone): VMCG less x against a core cell's MCG | 10 mV | 0.66 mV | 1.13 mV | 1.34 mV | extracted replica stack | met |
| replica_vth (project row, replica stack alone): VTH less x against a core cell's M2 | 15 mV | 9.65 mV | 7.56 mV | 12.03 mV | extracted replica stack | met |
| boost_threshold (project row, y_boost alone): rise of x for half the boost into y, WTA | 40 to 115 mV | 87.5 mV | 68.6 mV | 105.8 mV | extracted y_boost | met |
| mode_buffer_settle (project row, mode buffer alone): MODE or CLEAR edge to every output within 10 mV of its rail, at 1.5 V and 1.98 V | 100 ns | 71.8, 37.2 ns | 86.6, 38.0 ns | 60.6, 36.3 ns | extracted mode buffer | met |
| macro_margin (project row, macro alone): each cell leading by 1% at 10 uA in both modes, least of z over VTH and VTH over the others | 30 mV min | 66.7 mV | 59.1 mV | 73.0 mV | extracted macro | met |
| low_supply_1v4 (stretch): function at 1.4 V, ss, 0 C, both modes | 0 | | 1 | | extracted macro | missed, in `signoff/pending` |
| winner_0p5pct (stretch): wrong words at a 0.5% lead | 0 | 0 | | | extracted macro | met |
| core_area (reported) | | 55,320 um2 | | | layout | 600 x 92.2 um |
| wta_macro.area_um2 (reported by signoff/wta_macro.toml) | | 104,390 um2 | | | layout | 972 x 107.4 um |

signoff's notes call winner_0p5pct "met on the schematic" and low_supply_1v4 "missed on the schematic"; the decks of those runs include the extracted macro (their cells.spice, read in the run folders). At 1.4 V, ss and 0 C the ceiling case (every input at 26 uA, LTA) reads MULTI where NONE is due (read from the run's function record). In the run before the blocks were drawn, after the clear phase the ceiling cell crossed VTH 4.9 us after CLEAR's fall, just after the function bench's SETTLE of 252 cycles, with M1P at the end of its headroom (y at 0.35 V, 0.16 V over x). Before the clear phase the same slot read right. The row stands in `signoff/pending` with a reason that starts with 'tool:', because signoff notes that nothing fails under a pending stretch row and asks for its removal, while its figure is missed. Each planted fault was caught in the same runs: the Miller capacitor on VDD by loop_phase_margin (22 deg at ff_hot), a short loop in the index logic by logic_bench (12 failures), y_boost's clear switch carried to the LTAH line in the macro's placement by function_typical (28 errors), the replica's outputs taken at each other's heights in the placement by model_decision_time (51.2% at ff_hot), M1P's gate switches swapped by lta_winner_1pct (8 wrong words at every corner), the core's mirror row shifted one tile by the core's LVS, and the drains of the comparator's second pair diffusion swapped by the comparator's LVS.

Every drawn block and the macro pass Magic's full DRC and the kit's KLayout deck with no error and match their netlists in LVS, each in its own configuration. The benches print more than the rows judge. From the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| resolve margin at 1% (worst of winner over VTH and VTH over the top loser), WTA and LTA | 67, 76 mV | 59, 66 mV | 73, 89 mV |
| phase margin at 2 uA, and with the losers 1% below | 92, 119 deg | 106, 126 deg | 78, 112 deg |
| loop unity-gain frequency, WTA and LTA | 2.15 MHz, 591 kHz | 2.39 MHz, 592 kHz | 1.75 MHz, 563 kHz |
| LTA phase margin at 20, 2 and 1 uA | 88, 75, 84 deg | 96, 82, 88 deg | 78, 67, 79 deg |
| settled lone winner (cell 7 by 1%): x, winner's z, VSD of MP2 | 0.27, 1.00, 0.80 V | 0.27, 1.05, 0.45 V | 0.25, 0.94, 1.04 V |
| input pin at 10 uA | 0.25 V | 0.25 V | 0.24 V |
| input pin, and VDS of MN0, at 20 uA | 0.22, 0.51 V | 0.22, 0.12 V | 0.20, 0.82 V |
| WTA hand-over with every input removed, to the floor cell (worst WTA case of handover_time) | 2.95 us | 4.13 us | 2.72 us |
| WTA, 1% lead at 2 uA: floor cell handing over, lead changing hands, step down from a 1% lead at 10 uA | 2.24, 5.45, 7.90 us | 2.43, 5.38, 6.84 us | 2.10, 5.70, 8.06 us |
| LTA: change into LTA, 25% lead changing hands, ceiling, change back to WTA | 2.01, 1.27, 2.80, 0.52 us | 1.27, 0.71, 3.69, 1.44 us | 4.48, 2.56, 2.24, 0.24 us |
| LTA, 1% lead at 2 uA: from the ceiling cell, changing hands | 7.11, 9.57 us | 5.98, 8.25 us | 5.41, 9.88 us |
| LTA with CLEAR low: step up to a 1% smallest input at 10 uA, then the step down to a 1% smallest input on another cell at 2 uA | 1.61, 16.03 us | 1.64, 14.75 us | 1.70, 15.92 us |
| supply current, 1.8 V: WTA with cell 0 at 11 uA, LTA with cell 0 at 9 uA, the others at 10 uA | 197.1, 121.3 uA | | |

Two project rows of the loser-take-all mode miss and stand in `signoff/pending` after the attempts in the design note on loser-take-all at low levels. Used without its logic, with CLEAR low, the LTA twin of the step down to a 1% lead at 2 uA takes 14.8 to 16.0 us, because a loser 1% above the winner at 10 uA runs far down and the new winner must climb back from there. An nfet beside M1P's drain switch kept the losers shallow and took the case to 7 to 11 us (development runs of the hand-over bench, schematic at tt and ff_hot, extracted at ss_cold), but it also took the LTA 1% separation at 10 uA under VTH at ff, 1.5 V, -20 C (resolve bench at that crossing, extracted), so it was taken out. With the winner's input at zero the LTA loop has 30 to 41 deg of phase margin, because its M1P then carries its sink alone, and the levers that reach 50 deg give up the 1% decision at 2 uA (development runs of the loop bench and operating points, schematic). The function bench's slot with input 5 at zero reads right at every corner. handover_low_level is set by the LTA swap of a 1% smallest input at 2 uA, 9.88 us at ff_hot, which leaves 0.12 us of the row. When the blocks around the core were drawn it read 10.07 us there, because each comparator's output node kicked z back through the drawn input pair; the comparator's input now drives the pair's diode side (design note on comparator kickback). With the logic, the clear phase holds both modes to start_low_level.

The short benches were also run once at seven crossings of the supply, temperature and passive ranges, in both modes, before the blocks around the core were drawn, with the core extracted and the other blocks from their schematics, except loop, which is schematic (`signoff sim benches/crossings.toml`, design note on the crossing runs). They were not rerun on the drawn macro. Every 1% decision, decision time, loop margin at 1 to 20 uA and supply square held there. Two cases with CLEAR low miss at a crossing, which the pending list cannot hold because they pass at the sign-off corners: at ss, 1.98 V, -20 C the LTA ceiling cell hands over to a 1% smallest input at 2 uA in 11.43 us against handover_low_level's 10 us, and at ff, 1.98 V, 85 C with high resistors and capacitors the LTA ceiling case (every input at 26 uA) ends with an input high instead of the ceiling cell, or with no bit high after the clear phase. start_low_level held at every crossing, at 7.49 us or less. How the 1% cases at 2 uA were brought from 28 to 32 us down to under 8 us is in the design note on decisions at low levels.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V | analog supply and ground, also the logic's ground |
| VCCD | supply | 1.60 to 1.95 V | logic supply |
| IIN[7:0] | in | pin at 0.15 V or more at 20 uA | match current sunk by the template array, 2 to 20 uA, 10 uA nominal. In LTA a losing pin follows its z towards VSS, so the array's output leaves saturation while its class loses |
| IBIAS | in | about 0.6 V | 5 uA reference current sourced into the pin |
| CLK, RST_N, START, LTA, SETTLE[9:0] | in | VCCD | logic clock (50 MHz), reset, decision request, mode of the decision (high for loser-take-all, taken with START), settling count in clock cycles |
| ONE_HOT[7:0], INDEX[2:0], VALID, NONE, MULTI | out | VCCD | latched result and flags |
| MODE | out of the logic, in to the analog macro | VCCD | the mode flop, 0 under reset; the macro's mode buffer on VDD drives every mode switch from it |
| CLEAR | out of the logic, in to the analog macro | VCCD | high for 30 cycles after every START, 0 under reset; lifts y to VDD through the mode buffer and MCLR. Tie low to use the macro without its logic |

The analog macro, wta_macro, is 972 by 107.4 um (104,390 um2) and has its pins on metal at its edges, as in its LEF abstract (`build/layout/wta_macro.lef`, written by `make layout`):

| Side | Pins | Layer |
|---|---|---|
| top | IIN[7:0] (x = 489 + 60 i um, straight above each input mirror, towards the template array), IBIAS (x = 201.1 um) | met2 |
| bottom | WIN[7:0], WIN_FLOOR (x = 491.5 + 60 i um, towards the logic) | met2 |
| left | MODE (y = 11.4 um), CLEAR (y = 14.2 um) | met2 |
| top and bottom | VDD (x = 363 to 367 um), VSS (x = 357 to 361 um), the ends of two spines beside the core | met4 |
| right | VDD (y = 52.6 to 65.6 um), VSS (y = 15.2 to 25.2 um), the ends of the core's straps | met2 |

Feed VDD and VSS at both sides. The straps then hold the supply between any two input cells within 58 uV in either mode, and within 92 uV fed from the left side alone (design note on the macro layout).

START clears VALID, raises CLEAR for 30 cycles and loads SETTLE. The count starts when CLEAR falls, and when it runs out the synchronised comparator word is latched into ONE_HOT, and VALID rises. A START while the logic is busy restarts CLEAR and the count. A START whose LTA differs from MODE changes the mode at CLEAR's rise, so the clear phase also covers the change. NONE means that only the floor cell won (in LTA, the ceiling cell: no input under the ceiling). MULTI means that two or more cells read high, that a cell read high together with the floor cell (too close to the floor to count as a winner), or that nothing did. INDEX is the winning cell, and 0 with either flag. SETTLE must cover the slowest decision the application meets, counted from CLEAR's fall, plus two clock periods. The datasheet's section "SETTLE" gives it for each lead and level from input steps with CLEAR low. From START its counts for a 1% and a 10% lead at 10 uA in WTA, and after a change of mode for a 10% lead at 18 uA in WTA and a 10% lead at 10 uA in LTA, latch MULTI, while at 50 MHz 488 cycles in WTA and 580 in LTA read a 1% lead at 2 uA right. For leads of 20% or more the function bench uses 252 cycles at every corner. The hand-over rows (handover_time, handover_low_level, and lta_step_down_low_level, which misses at 14.8 to 16.0 us) hold the macro used without its logic, with CLEAR low and the inputs changing under a running array. Smaller leads and lower levels need more (datasheet, "Decision time against lead and level"). The datasheet is `doc/datasheet.md`.

## Use

The kit is found through `$PDK_ROOT` (sky130A). The commands are:

| Command | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.5 TEMP=-20` | runs the whole macro in ngspice with cell 7 stepping from 9 to 11 uA and prints the winner and the decision time (defaults tt, 1.8 V, 27 C) |
| `make sim MODE=lta` | the same in the loser-take-all mode, cell 7 stepping from 11 to 9 uA with the others at 10 uA and each pin sunk by an nfet_01v8 mirror |
| `make psr CORNER=ff` | the same macro with cell 7 leading by 2% and a 100 mV, 20 MHz square on VDD, printing the false comparator transitions (`MODE=lta`: cell 7 2% under the others) |
| `make start` | runs the start bench: sixteen decisions from START through the clear phase, with the logic in the loop, each from the state that the one before it left, in both modes, and prints the time of each (same CORNER, VDD and TEMP as `make sim`; about five minutes) |
| `make noise` | runs ngspice .noise on the extracted macro at tt and ss_cold, in both modes at 2, 10 and 20 uA, and writes the input-referred noise at the winner's pin over the loop's band into `build/noise/noise.csv` (not part of CI; design note on noise) |
| `make layout` | draws the core and the blocks around it with Magic and places them as wta_macro, into `build/layout/` (`.mag` and `.gds` of each, and the macro's LEF abstract `wta_macro.lef`) |
| `make lvs` | Magic's full DRC, the kit's KLayout DRC deck and LVS of every drawn block and of the macro against its netlist |
| `make pex` | extracts the macro (capacitance only) and reruns the decision bench on it, printing the winner and the time (same CORNER, VDD and TEMP as `make sim`) |
| `make picture` | renders the drawn core and the macro into `doc/wta_core.png` and `doc/wta_macro.png` with KLayout |
| `make model` | runs the real-number model against the transistors at tt in both modes (benches model and model_lta), prints each mode's decision_error_pct and winner_mismatches, and writes `model/params_tt.txt` with both modes' parameters |
| `make model-curves` | runs the model_lta bench at the three corners and writes the model's decision time against lead and level, and at a 1% lead at 2 uA, in both modes into `build/model/` (LTA files start with `lta_`) |
| `make points` | runs the decision benches of both modes on the extracted macro at the ten points behind the datasheet's decision-time curves, at the three corners, into `build/points/points.csv` (about 12 minutes with four ngspice runs at a time; not part of CI) |
| `make flow` | takes wta_decode through the ORFS flow with sky130_fd_sc_hd into `build/flow/` and prints the two slacks and the routing violations (needs `FLOW_HOME`) |
| `make datasheet` | reruns the model curves, the transistor points, the offset and loop benches, and redraws the datasheet's plots in `doc/` with Python's matplotlib (`pip install matplotlib`; about 40 minutes on 8 cores; not part of CI) |
| `make test` | the project's own tests with Python's pytest and numpy (`pip install pytest numpy`; about two minutes) |
| `make check` | `make test`, then `signoff run` on every configuration in `signoff/`, with the macro's rows (`signoff/wta.toml`) in the background beside the others and its output printed last |

CORNER is tt, ss or ff (ss takes resistors and capacitors high, ff low). MODE is wta (the default) or lta, for `make sim`, `make psr` and `make pex`. An unknown corner or mode, a supply outside 1.4 to 1.98 V or a `$PDK_ROOT` without the kit stops with a one-line error.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines. It runs the benches under `benches/` at the corners tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C) and ff_hot (1.98 V, 85 C), with 40 fixed-seed mismatch samples for the offset row, holds each figure to the locked limits in `signoff/wta.limits.toml`, and plants the faults listed in `signoff/wta.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, each drawn by hand: input_mirror, wta_cell, bias_tree and replica_stack (their unit devices as instance arrays), comparator, y_boost and mode_buffer |
| `spice/` | hand-written levels above: wta_core (eight mirrors and nine cells) and wta_macro |
| `layout/` | the Magic scripts that draw each block from the kit's device generators (`wta_core.tcl`, `comparator.tcl`, `bias_tree.tcl`, `replica_stack.tcl`, `y_boost.tcl`, `mode_buffer.tcl`, with `procs.tcl` and `bias_procs.tcl`) and place the macro (`wta_macro.tcl`), `strap_drop.py` (the supply straps as resistive lines) and `picture.py` |
| `rtl/` | wta_decode, the output logic |
| `model/` | wta_model, the real-number model of the analog part, and its tt parameters written by `make model` |
| `flow/` | ORFS configuration, constraints and the flow bench's script |
| `benches/` | ngspice testbenches, their measurements (`measure.py`), the generators of the function and start benches, and the command benches of the model (`model.py`) and the logic (`logic.py`), and the runner of the transistor points (`points.py`) |
| `signoff/` | sign-off configurations (the macro's rows in `wta.toml`, each drawn block's and the macro's layout in a file of its own), locked limits and the pending list |
| `tests/` | tests of the measurements, the make targets and the generated files, the logic bench and reset test (`tests/logic/`), the model's input vectors (`tests/cases/`), planted faults |
| `doc/` | datasheet, design review, design notes and the plots of `make datasheet` |
