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

Every locked row of the specification and every project row, as printed by `signoff run signoff/wta.toml` (SIGNOFF OPEN, with only lta_step_down_low_level and lta_loop_zero_input failing, both in `signoff/pending`), and the rows of the drawn blocks and the macro in their own configurations (each SIGNOFF PASS), in the `.ci/run` of 2026-12-26 on a fresh clone of commit @COMMIT@ (sign-off spec check @SPEC@ s, planted faults @FAULTS@ s, CI @CI@ s on 8 cores, empty HOME). Every locked row passes. The whole analog macro is drawn (design note on the macro layout) and extracted from its layout with capacitance only, and every bench of signoff/wta.toml simulates that netlist, except loop, which the specification keeps on the schematic: it builds its cells from the schematics of input_mirror and wta_cell and takes the bias tree, replica stack, mode buffer and y_boost as extracted. Each drawn block is also checked alone in its own configuration (DRC in Magic's full rules and the kit's KLayout deck, LVS, and its own rows at the three corners). Rows named lta_ are the loser-take-all mode's, and are project rows. The datasheet (`doc/datasheet.md`) gives the same figures with the operating conditions and the model's curves.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_typical: wrong words, indices or flags, whole macro with its logic, both modes | 0 | 0 | | | extracted core | met |
| function_corners: the same at every corner | 0 | 0 | 0 | 0 | extracted core | met |
| winner_1pct: wrong words of 8 cases, each cell leading by 1% at 10 uA | 0 | 0 | 0 | 0 | extracted core | met |
| offset_sigma: cell-to-cell offset at 10 uA, sigma of 40 samples | 1.5 % | 1.17 % | | | extracted core, its own mismatch | met |
| decision_time: 9 to 11 uA step to settled comparator outputs | 5 us | 0.77 us | 0.90 us | 0.65 us | extracted core | met |
| loop_phase_margin: winner loop at 10 uA | 50 deg min | 79.7 deg | 84.6 deg | 77.7 deg | schematic | met |
| supply_square: false transitions, 100 mV 20 MHz square, 2% lead | 0 | 0 | 0 | 0 | extracted core | met |
| bias_current: supply less twice the inputs, 1.8 V | 120 uA | 51.7 uA | | | extracted core | met |
| handover_time (project row): input or mode change to a settled, correct word, seven WTA hand-overs, then a change into LTA, a 25% smallest input changing hands, every input over the ceiling, a step up to a 1% smallest input at 10 uA and the change back, in sequence | 5 us | 2.59 us | 3.49 us | 4.03 us | extracted core | met |
| handover_low_level (project row): the same for three WTA 1% cases at 2 uA and two LTA 1% cases at 2 uA in the same sequence | 10 us | 9.77 us | 8.96 us | 9.93 us | extracted core | met |
| start_low_level (project row): START to a settled, correct word through the clear phase, a 1% lead at 2 uA after five different previous words in each mode, the logic in the loop | 10 us | 6.03 us | 6.68 us | 6.14 us | extracted core | met |
| lta_winner_1pct: wrong words of 8 cases, each cell 1% under the others at 10 uA | 0 | 0 | 0 | 0 | extracted core | met |
| lta_offset_sigma: the same pair's offset in LTA, on the same 40 draws | 1.5 % | 0.77 % | | | extracted core, its own mismatch | met |
| lta_decision_time: 11 to 9 uA step to settled comparator outputs | 5 us | 1.08 us | 1.19 us | 0.95 us | extracted core | met |
| lta_loop_phase_margin: loop at 10 uA in LTA | 50 deg min | 75.7 deg | 84.2 deg | 67.2 deg | schematic | met |
| lta_supply_square: false transitions, the smallest input 2% under the others | 0 | 0 | 0 | 0 | extracted core | met |
| lta_bias_current: supply less the summed pin current in LTA, 1.8 V | 120 uA | 65.8 uA | | | extracted core | met |
| lta_step_down_low_level (project row): LTA with CLEAR low, the smallest input 1% under the others at 10 uA, then another cell 1% under the others at 2 uA | 10 us | 16.2 us | 15.3 us | 16.1 us | extracted core | missed, in `signoff/pending` |
| lta_loop_zero_input (project row): LTA loop with the winner's input at zero, the others at 2 uA | 50 deg min | 33.2 deg | 39.4 deg | 28.3 deg | schematic | missed, in `signoff/pending` |
| core_separation (project row, core alone): leader's z over every other z at a 1% lead | 150 mV min | 209 mV | 169 mV | 235 mV | extracted core | met |
| model_decision_time: model's decision time against the transistors' | 20 % | 0.83 % | 0.91 % | 1.20 % | model against extracted core | met |
| model_winner: model winner mismatches over 20 vectors | 0 | 0 | 0 | 0 | model against extracted core | met |
| lta_model_decision_time (project row): the same on the LTA decision stimulus | 20 % | 1.30 % | 1.24 % | 1.44 % | model against extracted core | met |
| lta_model_winner (project row): model winner mismatches over 20 LTA vectors, six with the smallest input at or under 3 uA | 0 | 0 | 0 | 0 | model against extracted core | met |
| logic_bench: logic benches around the model in both modes and on forced words, and the reset test, failures | 0 | 0 | | | RTL in Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_routed: slow and fast library corners, 5% derate | 0 ns, 0 ns, 0 | 9.28 ns, 0.142 ns, 0 | | | routed logic (ORFS) | met |
| low_supply_1v4 (stretch): function at 1.4 V, ss, 0 C, both modes | 0 | | 1 | | extracted core | missed, in `signoff/pending` |
| winner_0p5pct (stretch): wrong words at a 0.5% lead | 0 | 0 | | | extracted core | met |
| core_area (reported) | | 55,320 um2 | | | layout | 600 x 92.2 um |

signoff's notes call winner_0p5pct "met on the schematic" and low_supply_1v4 "missed on the schematic"; the decks of those runs include the extracted core (their cells.spice, read in the run folders). At 1.4 V, ss and 0 C the ceiling case (every input at 26 uA, LTA) reads MULTI where NONE is due: after the clear phase the ceiling cell crosses VTH 4.9 us after CLEAR's fall, just after the function bench's SETTLE of 252 cycles, with M1P at the end of its headroom (y at 0.35 V, 0.16 V over x). Before the clear phase the same slot read right. The row stands in `signoff/pending` with a reason that starts with 'tool:', because signoff notes that nothing fails under a pending stretch row and asks for its removal, while its figure is missed. Each planted fault was caught in the same runs: the Miller capacitor on VDD by loop_phase_margin (@F1@), a short loop in the index logic by logic_bench (@F2@), y_boost's clear switch carried to the LTAH line in the macro's placement by function_typical (@F3@), the replica's outputs taken at each other's heights in the placement by model_decision_time (@F4@), M1P's gate switches swapped by lta_winner_1pct (@F5@), the core's mirror row shifted one tile by the core's LVS, and the drains of the comparator's second pair diffusion swapped by the comparator's LVS.

Every drawn block and the macro pass Magic's full DRC and the kit's KLayout deck with no error and match their netlists in LVS, each in its own configuration. The benches print more than the rows judge. From the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| resolve margin at 1% (worst of winner over VTH and VTH over the top loser), WTA and LTA | 66, 76 mV | 59, 66 mV | 73, 89 mV |
| phase margin at 2 uA, and with the losers 1% below | 89, 120 deg | 103, 127 deg | 75, 114 deg |
| loop unity-gain frequency, WTA and LTA | 1.96 MHz, 575 kHz | 2.21 MHz, 573 kHz | 1.62 MHz, 550 kHz |
| LTA phase margin at 20, 2 and 1 uA | 86, 74, 83 deg | 94, 81, 87 deg | 77, 66, 78 deg |
| settled lone winner (cell 7 by 1%): x, winner's z, VSD of MP2 | 0.27, 1.00, 0.80 V | 0.27, 1.05, 0.45 V | 0.25, 0.94, 1.04 V |
| input pin at 10 uA | 0.25 V | 0.25 V | 0.24 V |
| input pin, and VDS of MN0, at 20 uA | 0.22, 0.51 V | 0.22, 0.12 V | 0.20, 0.82 V |
| WTA hand-over with every input removed, to the floor cell (worst WTA case of handover_time) | 2.59 us | 3.49 us | 2.39 us |
| WTA, 1% lead at 2 uA: floor cell handing over, lead changing hands, step down from a 1% lead at 10 uA | 3.77, 5.67, 8.01 us | 2.38, 5.27, 7.51 us | 4.31, 6.06, 8.03 us |
| LTA: change into LTA, 25% lead changing hands, ceiling, change back to WTA | 1.69, 1.16, 1.72, 1.53 us | 1.11, 0.70, 2.40, 1.16 us | 4.03, 2.29, 1.59, 0.22 us |
| LTA, 1% lead at 2 uA: from the ceiling cell, changing hands | 6.40, 9.77 us | 6.86, 8.96 us | 3.19, 9.93 us |
| LTA with CLEAR low: step up to a 1% smallest input at 10 uA, then the step down to a 1% smallest input on another cell at 2 uA | 1.62, 16.24 us | 1.75, 15.28 us | 1.70, 16.11 us |
| supply current, 1.8 V: WTA with cell 0 at 11 uA, LTA with cell 0 at 9 uA, the others at 10 uA | 213.7, 137.6 uA | | |

Two project rows of the loser-take-all mode miss and stand in `signoff/pending` after the attempts in the design note on loser-take-all at low levels. Used without its logic, with CLEAR low, the LTA twin of the step down to a 1% lead at 2 uA takes 15 to 16 us, because a loser 1% above the winner at 10 uA runs far down and the new winner must climb back from there. An nfet beside M1P's drain switch kept the losers shallow and took the case to 7 to 11 us (development runs of the hand-over bench, schematic at tt and ff_hot, extracted at ss_cold), but it also took the LTA 1% separation at 10 uA under VTH at ff, 1.5 V, -20 C (resolve bench at that crossing, extracted), so it was taken out. With the winner's input at zero the LTA loop has 28 to 39 deg of phase margin, because its M1P then carries its sink alone, and the levers that reach 50 deg give up the 1% decision at 2 uA (development runs of the loop bench and operating points, schematic). The function bench's slot with input 5 at zero reads right at every corner. handover_low_level is set by the LTA swap of a 1% smallest input at 2 uA, 9.93 us at ff_hot, which leaves 0.07 us of the row. With the logic, the clear phase holds both modes to start_low_level.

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

START clears VALID, raises CLEAR for 30 cycles and loads SETTLE. The count starts when CLEAR falls, and when it runs out the synchronised comparator word is latched into ONE_HOT, and VALID rises. A START while the logic is busy restarts CLEAR and the count. A START whose LTA differs from MODE changes the mode at CLEAR's rise, so the clear phase also covers the change. NONE means that only the floor cell won (in LTA, the ceiling cell: no input under the ceiling). MULTI means that two or more cells read high, that a cell read high together with the floor cell (too close to the floor to count as a winner), or that nothing did. INDEX is the winning cell, and 0 with either flag. SETTLE must cover the slowest decision the application meets, counted from CLEAR's fall, plus two clock periods. The datasheet's section "SETTLE" gives it for each lead and level as the slower of the model and the transistors at the slowest corner: at 50 MHz, 62 cycles for a 10% lead at 10 uA in either mode, and 488 in WTA and 580 in LTA for a 1% lead at 2 uA. For leads of 20% or more the function bench uses 252 cycles at every corner. The hand-over rows (handover_time, handover_low_level, and lta_step_down_low_level, which misses at 15 to 16 us) hold the macro used without its logic, with CLEAR low and the inputs changing under a running array. Smaller leads and lower levels need more (datasheet, "Decision time against lead and level"). The datasheet is `doc/datasheet.md`.

## Use

The kit is found through `$PDK_ROOT` (sky130A). The commands are:

| Command | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.5 TEMP=-20` | runs the whole macro in ngspice with cell 7 stepping from 9 to 11 uA and prints the winner and the decision time (defaults tt, 1.8 V, 27 C) |
| `make sim MODE=lta` | the same in the loser-take-all mode, cell 7 stepping from 11 to 9 uA with the others at 10 uA and each pin sunk by an nfet_01v8 mirror |
| `make psr CORNER=ff` | the same macro with cell 7 leading by 2% and a 100 mV, 20 MHz square on VDD, printing the false comparator transitions (`MODE=lta`: cell 7 2% under the others) |
| `make start` | runs the start bench: sixteen decisions from START through the clear phase, with the logic in the loop, each from the state that the one before it left, in both modes, and prints the time of each (same CORNER, VDD and TEMP as `make sim`; about five minutes) |
| `make noise` | runs ngspice .noise on the whole macro with the extracted core at tt and ss_cold, in both modes at 2, 10 and 20 uA, and writes the input-referred noise at the winner's pin over the loop's band into `build/noise/noise.csv` (not part of CI; design note on noise) |
| `make layout` | draws the core and the blocks around it with Magic and places them as wta_macro, into `build/layout/` (`.mag` and `.gds` of each, and the macro's LEF abstract `wta_macro.lef`) |
| `make lvs` | Magic's full DRC, the kit's KLayout DRC deck and LVS of every drawn block and of the macro against its netlist |
| `make pex` | extracts the macro (capacitance only) and reruns the decision bench on it, printing the winner and the time (same CORNER, VDD and TEMP as `make sim`) |
| `make picture` | renders the drawn core and the macro into `doc/wta_core.png` and `doc/wta_macro.png` with KLayout |
| `make model` | runs the real-number model against the transistors at tt in both modes (benches model and model_lta), prints each mode's decision_error_pct and winner_mismatches, and writes `model/params_tt.txt` with both modes' parameters |
| `make model-curves` | runs the model_lta bench at the three corners and writes the model's decision time against lead and level, and at a 1% lead at 2 uA, in both modes into `build/model/` (LTA files start with `lta_`) |
| `make points` | runs the decision benches of both modes on the extracted core at the ten points behind the datasheet's decision-time curves, at the three corners, into `build/points/points.csv` (about 12 minutes with four ngspice runs at a time; not part of CI) |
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
