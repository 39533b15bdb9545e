# gopal-argmax datasheet

gopal-argmax is an eight-input current-mode winner-take-all macro for sky130. It takes eight class-match currents of 2 to 20 uA, finds the largest, and latches it as a one-hot word and a 3-bit index, with flags for no winner and for several winners. In its loser-take-all mode, chosen with each START, it finds the smallest instead. It runs from 1.5 to 1.98 V at -20 to 85 C on standard-threshold devices, because each Lazzaro cell carries a common-gate stage that breaks the loop's stack of two gate-source drops ("Low Voltage Lazzaro's WTA with enhanced loop gain", section 3).

## Function

```
 IIN0..7 --> [input mirrors] --z0..7--> [array: 8 cells + floor/ceiling cell] --> [9 comparators] --WIN[7:0], WIN_FLOOR--> [wta_decode] --> ONE_HOT, INDEX, VALID, NONE, MULTI
 IBIAS ----> [bias tree] --> tails, IbCG, floor or ceiling current, 1 uA sinks, comparator tails, VCASN
                   '-----> [replica stack] --> VMCG, VTH, VPARK      [y_boost] --> y
 LTA, with START --> [wta_decode: mode flop] --MODE--> [mode buffer on VDD] --> WTAH, LTAH to every mode switch
 START --> [wta_decode: clear count] --CLEAR--> [mode buffer on VDD] --CLRL--> [y_boost: MCLR] --> y to VDD
```

Each match current is sunk from its pin through a common-gate NMOS (MN0) and mirrored by a PMOS pair into the input node z of its cell. The nine cells share the node x (sources of the followers M2 and of the common-gate devices MCG) and the node y (the gates of every input transistor M1). The cell with the largest current holds its z high, and every other z falls towards ground. A ninth cell, the floor cell, takes a fixed 1 uA from the bias tree, so it wins when no input is above it. Each z is compared with VTH, which the replica stack places 59 to 73 mV under the winner's z at 10 uA with a 1% lead (resolve margin in the sign-off run named under "Characteristics", extracted) and about 39 to 53 mV under a lone winner's z at 2 uA (development runs on the schematic), and the nine comparator outputs go to the output logic. VTH sits that close so that a loser 1% behind at 2 uA falls under it within a few microseconds.

y carries the dominant pole, set by a 0.5 pF MIM Miller capacitor with a 400 kohm series resistor from y to each z. Each z carries only 0.25 pF of its own to ground, so that a 1% lead at 2 uA separates on a time constant of about 7 us (6.8 to 8.2 us at the three corners, fitted in development runs on the extracted core; design note on decisions at low levels). When the winner changes, y_boost drives current into y while x sits well above the level that VMCG sets (half its full current at 69 to 106 mV above it, and a full 4.4 to 4.6 uA at tt and ff_hot and 1.2 uA at ss_cold in y_boost's own bench, extracted; design note on the y_boost and mode buffer layouts), so that the old leaders fall within a few microseconds.

wta_decode starts every decision with a clear phase: CLEAR is high for 30 clock cycles after START, and a switch in y_boost (MCLR) lifts y to VDD meanwhile, so every z falls to VSS and the decision that follows does not depend on the word before it. The logic synchronises the comparator word with two flops, waits SETTLE clock cycles after CLEAR falls, latches the word once and raises VALID. A later START restarts the clear phase and the count with VALID low. The mode flop takes LTA with each START and drives MODE; the loser-take-all mode is described under "Loser-take-all mode" below.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V | analog supply and ground, also the logic's ground |
| VCCD | supply | 1.60 to 1.95 V | logic supply |
| IIN[7:0] | in | 0.15 V or more at 20 uA | match current sunk from the pin, 2 to 20 uA. In LTA a losing pin follows its z towards VSS, so the array's output leaves saturation while its class loses |
| IBIAS | in | about 0.6 V | 5 uA reference current sourced into the pin |
| CLK | in | VCCD | logic clock, 50 MHz |
| RST_N | in | VCCD | reset, active low, clears every flop at once, released two CLK edges later |
| START | in | VCCD | decision request, sampled on a rising CLK edge |
| LTA | in | VCCD | mode of the decision, high for loser-take-all, taken only with START |
| SETTLE[9:0] | in | VCCD | cycles to wait between CLEAR's fall and the latch, loaded with START |
| ONE_HOT[7:0] | out | VCCD | latched word, bit i for cell i |
| INDEX[2:0] | out | VCCD | winning cell, 0 with either flag |
| VALID | out | VCCD | the latched result is ready |
| NONE | out | VCCD | only the floor cell is high (in LTA the ceiling cell: no input under the ceiling) |
| MULTI | out | VCCD | no clear single winner (see "Output logic") |
| MODE | out | VCCD | the mode flop, 0 under reset, wired to the analog macro's MODE pin |
| CLEAR | out | VCCD | high for 30 CLK cycles after every START, 0 under reset, wired to the analog macro's CLEAR pin; tied low, the analog macro runs as a continuous-time array |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.5 | 1.8 | 1.98 | V |
| VCCD | 1.60 | 1.8 | 1.95 | V |
| Temperature | -20 | 27 | 85 | C |
| Match current per input | 2 | 10 | 20 | uA |
| Match source, as simulated | | 5 Mohm with 0.5 pF | | |
| IBIAS | | 5 | | uA |
| CLK | | | 50 | MHz |
| SETTLE at 50 MHz, a 1% lead at 2 uA in LTA, the slowest point run (see "SETTLE") | 580 | | 1023 | cycles |
| SETTLE at 50 MHz that reads the function bench's leads of 20% or more at 10 to 26 uA right, in either mode and across a change of mode (a count that reads right, not a minimum) | | 252 | 1023 | cycles |

The corners of every figure below are tt (1.8 V, 27 C, VCCD 1.8 V), ss_cold (ss devices, 1.5 V, -20 C, resistors and capacitors high, VCCD 1.6 V) and ff_hot (ff devices, 1.98 V, 85 C, resistors and capacitors low, VCCD 1.95 V).

## Characteristics

The whole analog macro is drawn and extracted from its layout with capacitance only, and "extracted" below means that netlist. The loop rows keep the array's cells on the schematic, as the specification asks, with the bias tree, replica stack, mode buffer and y_boost extracted. Unless noted, every figure in this section and under "Loser-take-all mode" comes from the sign-off runs of `make check` in `.ci/run` on a fresh clone of commit 3e54510, 2026-12-26 (`signoff run signoff/wta.toml`, SIGNOFF OPEN with only the two LTA rows of the pending list failing, and each drawn block's and the macro's own configuration, SIGNOFF PASS), the same run as the README's. The model's rows are under "Model".

| Row | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| function_typical, function_corners | power-up, then eighteen decisions, twelve in WTA and six in LTA with a mode change each way, with the logic at 50 MHz and SETTLE of 252; wrong words, indices or flags | 0 | 0 | 0 | 0 | extracted |
| winner_1pct | each cell in turn leading by 1% at 10 uA, nominal devices; wrong comparator words of 8 | 0 | 0 | 0 | 0 | extracted |
| offset_sigma | cell 3 against cell 4 at 10 uA, untrimmed, sigma of 40 fixed-seed mismatch samples | 1.5 % max | 1.24 % | | | extracted, with its own mismatch |
| decision_time | one input stepping 9 to 11 uA, the others at 10 uA, to settled comparator outputs | 5 us max | 0.76 us | 0.91 us | 0.65 us | extracted |
| loop_phase_margin | winner loop at 10 uA | 50 deg min | 79.7 deg | 83.4 deg | 79.3 deg | schematic cells |
| supply_square | 100 mV, 20 MHz square on VDD with 1 ns edges, 2% lead; false comparator transitions | 0 | 0 | 0 | 0 | extracted |
| bias_current | supply current less twice the summed inputs, 1.8 V | 120 uA max | 35.1 uA | | | extracted |
| logic_setup_slack | worst setup slack at the slow library corner (ss, 1.60 V, -40 C), 5% derate | 0 ns min | 9.28 ns | | | routed logic |
| logic_hold_slack | worst hold slack at the fast library corner (ff, 1.95 V, -40 C), 5% derate | 0 ns min | 0.142 ns | | | routed logic |
| logic_routed | violations after detailed routing | 0 | 0 | | | routed logic |
| logic_gds_drc (project) | errors of the kit's KLayout DRC deck in the routed logic's GDS | 0 | 0 | | | routed logic |
| start_low_level (project) | START to a settled, correct word through the clear phase, a 1% lead at 2 uA after five previous words in each mode (a 1% lead at 10 uA, a 25% lead at 20 uA, the floor or ceiling cell, a 1% lead at 2 uA, each in another cell, and a word of the other mode), logic in the loop | 10 us max | 5.86 us | 6.78 us | 5.52 us | extracted |
| handover_time (project) | input or mode change to a settled, correct word, worst of seven WTA hand-overs and four LTA cases with the mode changes, in sequence | 5 us max | 2.95 us | 4.13 us | 4.48 us | extracted |
| handover_low_level (project) | the same, worst of three WTA and two LTA 1% cases at 2 uA in the same sequence | 10 us max | 9.57 us | 8.25 us | 9.88 us | extracted |
| core_separation (project) | core alone, leader's z over every other z at a 1% lead | 150 mV min | 209 mV | 169 mV | 235 mV | extracted |
| low_supply_1v4 (stretch) | function at 1.4 V, 0 C, ss devices, both modes | 0 | | 1 | | extracted, missed |
| winner_0p5pct (stretch) | each cell leading by 0.5% at 10 uA; wrong comparator words of 8 | 0 | 0 | | | extracted |
| core_area (reported) | bounding box of the drawn core | | 55,320 um2 | | | layout |
| wta_macro.area_um2 (reported) | bounding box of the macro, in its own configuration | | 104,390 um2 | | | layout |

The logic rows sit at tt in the sign-off table, because the flow times the library's own slow and fast corners in one run and the logic bench runs in a Verilog simulator. At 1.4 V, under the operating range, one slot of the function bench misses: with every input at 26 uA in LTA the ceiling cell crosses VTH 4.9 us after CLEAR's fall, where the bench's SETTLE of 252 cycles reads the word a little earlier, and MULTI is reported in place of NONE. M1P is then at the end of its headroom. The benches print more than the rows judge. From the same runs:

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| resolve margin at a 1% lead (worst of winner over VTH and VTH over the top loser) | 67 mV | 59 mV | 73 mV | extracted |
| phase margin at 2 uA, and at 10 uA with the losers 1% below | 92, 119 deg | 106, 126 deg | 78, 112 deg | schematic cells |
| loop unity-gain frequency at 10 uA | 2.15 MHz | 2.39 MHz | 1.75 MHz | schematic cells |
| decision time of the model on the decision stimulus | 0.78 us | 0.90 us | 0.66 us | model |
| WTA hand-over with every input removed, to the floor cell (worst WTA case of handover_time) | 2.95 us | 4.13 us | 2.72 us | extracted |
| 1% lead at 2 uA: floor cell handing over, lead changing hands, step down from a 1% lead at 10 uA | 2.24, 5.45, 7.90 us | 2.43, 5.38, 6.84 us | 2.10, 5.70, 8.06 us | extracted |

Project rows are the project's own additions to the specification and gate CI like the others. The hand-over rows run with CLEAR low, the inputs changing under a running array, as the macro is used without its logic. Every other transistor row also holds CLEAR low, except function_typical and function_corners, whose decisions go through the clear phase from the logic, and start_low_level.

## Model

model/wta_model.sv is a real-number SystemVerilog model of the analog macro in both modes, with the clear phase, from its eight input currents, MODE and CLEAR to its nine comparator outputs (design note on the model). Its parameters come from block runs at each corner, and the logic bench runs wta_decode around it. Its rows, from the sign-off run of `make check` in `.ci/run` on a fresh clone of commit 3e54510, the run named under "Characteristics":

| Row | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| model_decision_time | WTA decision stimulus, model's time against the transistors', error | 20 % max | 1.60 % | 1.43 % | 1.68 % | model against extracted |
| model_winner | 20 WTA input vectors (2 to 20 uA, leads of 1 to 25%), model word differing from the transistors' | 0 | 0 | 0 | 0 | model against extracted |
| lta_model_decision_time (project) | LTA decision stimulus (one input stepping 11 to 9 uA, the others at 10 uA), error | 20 % max | 4.16 % | 4.50 % | 3.57 % | model against extracted |
| lta_model_winner (project) | 20 LTA input vectors (smallest 1 to 25% under the runner-up, six at or under 3 uA) | 0 | 0 | 0 | 0 | model against extracted |
| logic_bench | failures of the logic benches around the model in both modes, on forced words and of the reset test | 0 | 0 | | | RTL in Icarus |

## Clear phase at START

A continuous-time winner-take-all array keeps a memory of its last winner: after a step down in level the old winner's z still stands far above every loser, and the new winner must climb that distance on its own lead current. The clear phase removes it. While CLEAR is high, MCLR (a 4/0.5 pfet from VDD to y, in y_boost) holds y near VDD, every M1 is fully on in WTA and every M1P off in LTA, and every z falls to VSS. At CLEAR's fall y returns through the common-gate stage at the tails' current, and the decision runs from a state in which every cell is a loser. CLEAR reaches MCLR through an inverter on VDD in the mode buffer, which also restores a VCCD-level high to VDD.

The start bench runs sixteen decisions from START in sequence with the logic in the loop, each from the state that the one before it left. The same sign-off run as the table above gives, at tt, ss_cold and ff_hot:

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| START to a settled word, 1% lead at 2 uA, worst of five previous words in each mode (start_low_level) | 5.86 us | 6.78 us | 5.52 us | extracted |
| the same, change from WTA into LTA, and from LTA into WTA | 5.86, 4.94 us | 6.78, 4.74 us | 5.25, 5.52 us | extracted |
| START to a settled word, 25% lead at 20 uA, worst of the two modes | 2.50 us | 2.34 us | 2.58 us | extracted |
| supply current during CLEAR, and settled before it, WTA, every input at 2 uA | 87.5, 79.2 uA | 82.6, 77.6 uA | 89.7, 80.9 uA | extracted |
| the same in LTA | 39.3, 72.1 uA | 41.7, 71.6 uA | 38.4, 72.7 uA | extracted |
| VBN dip at a change into LTA, through CLEAR's edges | 158 mV | 167 mV | 146 mV | extracted |

During CLEAR every z is near VSS. In LTA every pin follows its z towards VSS and the array's output leaves saturation, as a losing pin's does, and recovers within the decision. In WTA the input mirrors and pins are not disturbed. At a change from WTA into LTA the clear phase does not finish its work: every z still stands at 1.35 to 1.50 V at CLEAR's fall, because the input mirrors keep sourcing the last WTA current until their diode nodes recharge, and the case is the slowest at tt and ss_cold. The design note on the clear phase gives the sizes, the choice of 30 cycles over 50, and the bias lines through CLEAR's edges.

## Decision time against lead and level

The decision time falls with the lead and with the common level, because the new winner's z rises at its excess current over its capacitance. In each point cell 7 steps with a 10 ns edge at 2 us, from the level times (1 - lead) to the level times (1 + lead) in WTA and the other way in LTA, the others sit at the level, and the time runs from the step's midpoint to the last comparator's last crossing, as in the decision rows. Each point starts from an operating point of the old inputs.

The curves come from the model with each corner's own parameters (`make model-curves` in `make datasheet`, run on a fresh clone of commit 9e1371d, parameters from block runs on the extracted core). The marks are the transistors at ten points in each mode (`make points`, extracted core, run on commit ae7dc91 with the same circuits; design note on the transistor points). LTA is slower than WTA at small leads, 2.1 to 2.7 times at 0.5 and 1% at 10 uA on the transistors, because the new winner climbs from a low z whose pin has left saturation and carries the pin's capacitance.

These curves, their marks and the SETTLE table below were made before the blocks around the core were drawn, with the bias tree, replica stack, mode buffer, y_boost and comparators from their schematics, and before the comparator's inputs were swapped (design note on comparator kickback). They were not rerun on the drawn macro. On the drawn macro the decision rows under "Characteristics" moved by -1.0 to +1.2% (decision_time 0.76, 0.91 and 0.65 us against 0.77, 0.90 and 0.65 us), and handover_low_level, the slowest low-level case that a row holds, came down from 9.93 to 9.88 us at ff_hot.

![decision time against lead and level](decision_time.png)

From the model:

| Lead at 10 uA | WTA tt | WTA ss_cold | WTA ff_hot | LTA tt | LTA ss_cold | LTA ff_hot |
|---|---|---|---|---|---|---|
| 0.5 % | 3.38 us | 3.06 us | 3.54 us | 7.54 us | 7.52 us | 5.76 us |
| 1 % | 2.36 us | 2.15 us | 2.40 us | 6.41 us | 6.96 us | 4.94 us |
| 2 % | 1.98 us | 1.81 us | 1.99 us | 4.05 us | 4.54 us | 3.31 us |
| 5 % | 1.38 us | 1.55 us | 1.18 us | 1.96 us | 2.18 us | 1.67 us |
| 10 % | 0.778 us | 0.896 us | 0.66 us | 1.07 us | 1.18 us | 0.938 us |
| 15 % | 0.539 us | 0.624 us | 0.46 us | 0.735 us | 0.801 us | 0.658 us |
| 20 % | 0.411 us | 0.477 us | 0.353 us | 0.56 us | 0.604 us | 0.509 us |
| 25 % | 1.16 us | 0.384 us | 1.04 us | 0.453 us | 0.485 us | 0.416 us |

| Level at a 10% lead | WTA tt | WTA ss_cold | WTA ff_hot | LTA tt | LTA ss_cold | LTA ff_hot |
|---|---|---|---|---|---|---|
| 2 uA | 3.95 us | 4.43 us | 3.44 us | 4.41 us | 4.93 us | 3.78 us |
| 3 uA | 2.65 us | 3.00 us | 2.29 us | 3.17 us | 3.54 us | 2.73 us |
| 4 uA | 1.99 us | 2.27 us | 1.72 us | 2.48 us | 2.76 us | 2.14 us |
| 6 uA | 1.32 us | 1.51 us | 1.13 us | 1.72 us | 1.91 us | 1.50 us |
| 8 uA | 0.985 us | 1.13 us | 0.838 us | 1.32 us | 1.46 us | 1.15 us |
| 10 uA | 0.778 us | 0.896 us | 0.66 us | 1.07 us | 1.18 us | 0.938 us |
| 12 uA | 0.638 us | 0.737 us | 0.54 us | 0.895 us | 0.984 us | 0.79 us |
| 15 uA | 0.497 us | 0.576 us | 0.42 us | 0.718 us | 0.786 us | 0.638 us |
| 18 uA | 0.403 us | 0.468 us | 0.339 us | 0.599 us | 0.652 us | 0.535 us |
| 2 uA, 1% lead | 9.11 us | 8.27 us | 9.60 us | 10.35 us | 10.56 us | 9.21 us |

The transistor points and the model's error at each are tabled in the design note on the transistor points. The model is within 10% of the transistors at 51 of the 60 points. It reads fast at a 25% lead in WTA at tt and ff_hot (32.6 and 12.1%), where the transistors' winner rings back under VTH once after its first crossing (1.72 and 1.19 us), at 18 uA in WTA at ss_cold (11.5%), and in LTA at 0.5% at 10 uA and 1% at 2 uA at ff_hot (25.4 and 20.2%). It reads slow in LTA at 1 and 2% at 10 uA at tt and ss_cold (10.1 to 12.9%). The SETTLE rule below takes the slower of the two at every point, so it needs neither figure to be right on its own. The points outside 10%, with both figures:

| Point | Mode | Corner | Transistors | Model | Model against transistors |
|---|---|---|---|---|---|
| 10 uA, 25% | WTA | tt | 1.72 us | 1.16 us | -32.6 % |
| 18 uA, 10% | WTA | ss_cold | 0.53 us | 0.47 us | -11.5 % |
| 10 uA, 25% | WTA | ff_hot | 1.19 us | 1.04 us | -12.1 % |
| 10 uA, 1% | LTA | tt | 5.78 us | 6.41 us | +10.9 % |
| 10 uA, 2% | LTA | tt | 3.68 us | 4.05 us | +10.1 % |
| 10 uA, 1% | LTA | ss_cold | 6.20 us | 6.96 us | +12.3 % |
| 10 uA, 2% | LTA | ss_cold | 4.02 us | 4.54 us | +12.9 % |
| 10 uA, 0.5% | LTA | ff_hot | 7.72 us | 5.76 us | -25.4 % |
| 2 uA, 1% | LTA | ff_hot | 11.54 us | 9.21 us | -20.2 % |

## SETTLE

The count runs from CLEAR's fall, and the latch must come after the word has settled and passed the two synchroniser flops:

SETTLE = ceil(t_settle / T_CLK) + 2

For the points that both the model and the transistors ran, t_settle below is the slower of the two at the slowest corner, with the source and corner of that figure. The times in the table run from an input step at an operating point with CLEAR low. Through the clear phase a decision at 10 uA or more is slower, because y comes down from VDD and every z climbs from VSS. From START, in runs of the shipped wta_decode at 50 MHz on the extracted macro that the project's benches do not hold, the table's counts latch MULTI for a 1% and a 10% lead at 10 uA in WTA, and after a change of mode for a 10% lead at 18 uA in WTA and a 10% lead at 10 uA in LTA; the table marks those four counts "short from START". The function bench reads each of its decisions, with leads of 20% or more at 10 to 26 uA, right with 252 cycles at every corner, in both modes and across a change of mode (function_typical and function_corners, in the sign-off run named under "Characteristics", extracted). Of the table's other counts, the project's runs took none from START except those of the 2 uA, 1% row, which the start bench covers. The start bench's decisions from START through the clear phase, after five different previous words, took at most 6.78 us for a 1% lead at 2 uA (start_low_level, 0.6 us of it CLEAR) against 9.72 and 11.54 us here, and 2.58 us for a 25% lead at 20 uA. SETTLE at 50 MHz:

| Point | WTA t_settle | WTA SETTLE | LTA t_settle | LTA SETTLE |
|---|---|---|---|---|
| 10 uA, 0.5% | 3.54 us (model, ff_hot) | 180 | 8.14 us (transistors, tt) | 410 |
| 10 uA, 1% | 2.44 us (transistors, ff_hot) | 124, short from START | 6.96 us (model, ss_cold) | 350 |
| 10 uA, 2% | 1.99 us (model, ff_hot) | 102 | 4.54 us (model, ss_cold) | 229 |
| 10 uA, 5% | 1.55 us (model, ss_cold) | 80 | 2.18 us (model, ss_cold) | 112 |
| 10 uA, 10% | 0.90 us (transistors, ss_cold) | 48, short from START | 1.19 us (transistors, ss_cold) | 62, short from START after a change of mode |
| 10 uA, 25% | 1.72 us (transistors, tt) | 89 | 0.51 us (transistors, ss_cold) | 28 |
| 2 uA, 10% | 4.43 us (model, ss_cold) | 224 | 4.93 us (model, ss_cold) | 249 |
| 4 uA, 10% | 2.27 us (model, ss_cold) | 116 | 2.76 us (model, ss_cold) | 140 |
| 18 uA, 10% | 0.53 us (transistors, ss_cold) | 29, short from START after a change of mode | 0.65 us (model, ss_cold) | 35 |
| 2 uA, 1% | 9.72 us (transistors, ff_hot) | 488 | 11.54 us (transistors, ff_hot) | 580 |

Between the points, take the slower neighbour. For leads over 10% in WTA take the 25% point, whose ring makes it slower than 10%. Under 2 uA, and under a 0.5% lead, the time grows further and no point was run. A lead must also exceed the cell-to-cell offset (sigma 1.24% in WTA and 0.95% in LTA at tt) to be resolved at all.

## Loser-take-all mode

With MODE high the macro reports the smallest input. Each pin's current is sunk from its own z (the cascode MN0's drain is switched from the diode MP1 to z), every z is sourced one common current through a PMOS M1P per cell (360/1 um, gate on y), and every z has a 1 uA sink, so only the smallest input holds its z up. The follower, the common-gate stage, VTH and the comparators are those of the winner-take-all mode, so the output logic and its flags read the same. The floor cell becomes a ceiling cell that sinks about 24 uA from its z: NONE then means that no input is under the ceiling. With every input at zero the eight cells tie on their 1 uA sinks, and the word reads MULTI with no bit set (function bench).

A losing pin follows its z towards VSS, so the array's output device leaves saturation while its class loses, and its current drops to what M1P gives. The benches model the array's output as an nfet_01v8 (W/L 100/5) mirrored from a reference current, with 0.5 pF and 5 Mohm on the pin. That mirror gives 2.5 to 3% less than its reference at a pin voltage of 0.20 to 0.25 V (24.2 to 24.4 uA for 25 uA, and 9.75 uA for 10 uA at 0.25 V; development operating points of the sink alone at tt), which the figures below include.

A START whose LTA differs from MODE changes the mode at CLEAR's rise, so the clear phase covers the change. In WTA the M1P gates are parked near their level at 0.6 uA, so a change into LTA starts with every z falling and settles in the fast direction of the loop. The handover bench holds both changes.

The loser-take-all rows are project rows, judged in the same sign-off run as those under "Characteristics" (commit 3e54510, extracted macro unless noted):

| Row | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| function_typical, function_corners | the six LTA decisions of the function bench: a change into LTA, a 20% smallest input, a tie (MULTI), one input at zero, every input at 26 uA (NONE), every input at zero (MULTI), then the change back | 0 | 0 | 0 | 0 | extracted |
| lta_winner_1pct | each cell in turn 1% under the others at 10 uA, nominal devices; wrong comparator words of 8 | 0 | 0 | 0 | 0 | extracted |
| lta_offset_sigma | cell 3 against cell 4 at 10 uA, on the same 40 mismatch draws as offset_sigma | 1.5 % max | 0.95 % | | | extracted, with its own mismatch |
| lta_decision_time | one input stepping 11 to 9 uA, the others at 10 uA, to settled comparator outputs | 5 us max | 1.08 us | 1.20 us | 0.95 us | extracted |
| lta_loop_phase_margin | loop at 10 uA, the others 10% above | 50 deg min | 77.8 deg | 86.2 deg | 69.2 deg | schematic cells |
| lta_supply_square | 100 mV, 20 MHz square on VDD, the smallest input 2% under the others; false comparator transitions | 0 | 0 | 0 | 0 | extracted |
| lta_bias_current | supply current less the summed pin current, 1.8 V | 120 uA max | 49.6 uA | | | extracted |
| handover_time, LTA cases | worst of the change into LTA, a 25% smallest input changing hands, every input at 26 uA, and the change back to WTA | 5 us max | 2.80 us | 3.69 us | 4.48 us | extracted |
| handover_low_level, LTA cases | worst of a 1% smallest input at 2 uA taking over from the ceiling cell, and changing hands | 10 us max | 9.57 us | 8.25 us | 9.88 us | extracted |
| lta_step_down_low_level | CLEAR low, the smallest input 1% under the others at 10 uA, then another cell 1% under the others at 2 uA, the old winner now one of them | 10 us max | 16.0 us | 14.8 us | 15.9 us | extracted, missed |
| lta_loop_zero_input | loop with the winner's input at zero, the others at 2 uA | 50 deg min | 34.6 deg | 40.9 deg | 29.6 deg | schematic cells, missed |

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| resolve margin at a 1% lead in LTA | 76 mV | 66 mV | 89 mV | extracted |
| loop unity-gain frequency at 10 uA in LTA | 591 kHz | 592 kHz | 563 kHz | schematic cells |
| phase margin in LTA at 20, 2 and 1 uA | 88, 75, 84 deg | 96, 82, 88 deg | 78, 67, 79 deg | schematic cells |
| change into LTA, 25% lead changing hands, ceiling, change back to WTA | 2.01, 1.27, 2.80, 0.52 us | 1.27, 0.71, 3.69, 1.44 us | 4.48, 2.56, 2.24, 0.24 us | extracted |
| 1% lead at 2 uA: from the ceiling cell, changing hands | 7.11, 9.57 us | 5.98, 8.25 us | 5.41, 9.88 us | extracted |
| CLEAR low: step up to a 1% smallest input at 10 uA, then the step down to a 1% smallest input on another cell at 2 uA | 1.61, 16.03 us | 1.64, 14.75 us | 1.70, 15.92 us | extracted |
| supply current at 1.8 V, cell 0 at 9 uA and the others at 10 uA (WTA: cell 0 at 11 uA) | 121.3 uA (WTA 197.1 uA) | | | extracted |

Two LTA rows miss and stand in the pending list (design note on loser-take-all at low levels). With the winner's input at zero, its M1P carries only its sink, and the loop's phase margin falls to 30 to 41 deg. The function bench's slot with input 5 at zero still reads the right word at every corner and at 1.4 V. Used without the logic, the step down to a 1% smallest input at 2 uA from a 1% smallest input at 10 uA takes 14.8 to 16.0 us, because a loser 1% above the winner at 10 uA falls 0.45 to 0.65 V under it while M1P's drain switch acts as a cascode, and the new winner must climb back from there on its lead (development runs on the extracted core and operating points on the schematic, design note on loser-take-all at low levels).

The hand-over rows hold the LTA cases in the same sequence as the WTA ones (the bench prints each mode's worst as well): handover_time the change into LTA, a 25% lead changing hands at 10 uA, every input at 26 uA (the ceiling cell must win) and the change back to WTA, each held 6 us; handover_low_level a 1% lead at 2 uA taking over from the ceiling cell (held 24 us) and then changing hands (held 14 us). A step up to a 1% smallest input at 10 uA (held 8 us, in handover_time) and the step down from it (held 24 us, lta_step_down_low_level) follow. Used without its logic, with CLEAR low, the macro settles the first group within 5 us and the second within 10 us, in LTA as in WTA, with 0.12 us to spare at ff_hot, but the step down takes up to 16.0 us. So in LTA without CLEAR allow 20 us for a 1% lead at 2 uA that follows a decision at a higher level. With the logic, the clear phase holds every such case to start_low_level.

At the crossings of the ranges (design note on the crossing runs, extracted core, loop on the schematic) every 1% decision, decision time, loop margin and supply square held in LTA as in WTA. With CLEAR low, the ceiling cell handing over to a 1% smallest input at 2 uA took 11.43 us at ss, 1.98 V, -20 C, and at ff, 1.98 V, 85 C with high resistors and capacitors the case with every input at 26 uA ended with an input high instead of the ceiling cell, so NONE is not assured in LTA there.

The 1% cases at 2 uA are slower in LTA than in WTA, because z carries M1P's drain through its switch in that mode, and a losing z pulls its pin and the array's output along with it.

## Noise

The macro's input-referred current noise at the winner's pin was estimated with ngspice's .noise about the settled operating point of a winner 1% ahead of its nearest loser, with z7 - z6 as the output, integrated from 1 kHz up to the frequency where the transimpedance from the pin to z7 - z6 has fallen 3 dB (`make noise` on commit c7451af, extracted core, tt and ss_cold; design note on noise). It is an estimate from .noise, not a transient figure. The array's own output noise, which the LTA benches' sinks carry, is left out.

| Mode | Level | Band, tt | rms, tt | rms, ss_cold | Against the 1% lead, worst |
|---|---|---|---|---|---|
| WTA | 2 uA | 1 to 20.4 kHz | 0.50 nA | 0.53 nA | 2.7 % |
| WTA | 10 uA | 1 to 64.9 kHz | 1.88 nA | 2.15 nA | 2.2 % |
| WTA | 20 uA | 1 to 111 kHz | 3.24 nA | 4.04 nA | 2.0 % |
| LTA | 2 uA | 1 to 13.4 kHz | 0.40 nA | 0.46 nA | 2.3 % |
| LTA | 10 uA | 1 to 75.9 kHz | 0.93 nA | 0.85 nA | 0.9 % |
| LTA | 20 uA | 1 to 286 kHz | 2.03 nA | 1.85 nA | 1.0 % |

In WTA the two M1 of the winner and its nearest loser give 79% of the noise power at 10 uA, most of it flicker noise. The Rc resistors give under 0.001%. The noise is far under the 1% lead and under the cell-to-cell offset at every point.

## Output logic

START is sampled on a rising CLK edge and must meet the clock's setup and hold like any synchronous input. A START in the two cycles after reset is released is lost. START clears VALID, sets BUSY, raises CLEAR for 30 cycles and loads SETTLE into the counter. The counter runs down once a cycle from CLEAR's fall, and when it reaches zero the synchronised word is latched, VALID rises and BUSY falls. SETTLE of 0 latches on the first synchronised sample after CLEAR's fall. A START during CLEAR or the count starts the clear phase again from its full length. The word passes two synchroniser flops, so the latch sees the comparators as they stood two to three cycles earlier.

| Comparator word | ONE_HOT | INDEX | NONE | MULTI |
|---|---|---|---|---|
| one cell high, floor low | that cell | its number | 0 | 0 |
| floor cell alone | 0 | 0 | 1 | 0 |
| two or more cells high | the cells | 0 | 0 | 1 |
| floor cell and one or more cells high | the cells | 0 | 0 | 1 |
| nothing high | 0 | 0 | 0 | 1 |

A cell that reads high together with the floor cell carries a current too close to the floor cell's 1 uA to be told apart from it, so it is flagged MULTI rather than reported as a winner. A word with nothing high comes from an exact tie, where every z sits near nUt ln 8 below the level that a lone winner reaches and so below VTH.

SETTLE must cover the slowest decision that the application meets, counted from CLEAR's fall. The section "SETTLE" gives it for each lead and level from input steps with CLEAR low, and marks the counts that are short from START. The function bench uses 252 cycles at every corner, with its decisions through the clear phase at 10 to 26 uA and leads of 20% or more.

With CLEAR held low the macro is a continuous-time array, and a decision then starts from whatever the last one left. The handover bench changes the inputs in that way, with no operating point between them. Seven cases hold 6 to 8 us each (a 25% lead at 20 uA changing hands, every input removed from 20 uA and from 2 uA, a step from 20 uA down to 2 uA with the winner changing and back, and a 1% lead at 10 uA), and the handover_time row holds each of them at 5 us, with the LTA cases that follow them ("Loser-take-all mode"). Three 1% cases at 2 uA follow, each held 14 to 24 us: the floor cell handing over to a 1% lead, that lead changing hands, and a 1% lead at 10 uA stepping down to a 1% lead on another cell at 2 uA. The handover_low_level row holds them at 10 us, with the two LTA cases at 2 uA. In WTA the slowest cases are every input removed (4.13 us at ss_cold) and the step down to a 1% lead at 2 uA (8.06 us at ff_hot). At the crossings of the ranges the step down took up to 9.03 us, at ff, 1.98 V, 85 C with resistors and capacitors high (design note on the crossing runs; runs made before the loser-take-all mode was built). Without CLEAR the loser-take-all twin of that step down takes 14.8 to 16.0 us, against the 10 us of its row (see "Not covered").

Our own 20 input vectors (tests/cases, 2 to 20 uA, leads of 1 to 25%) run back to back on the transistors with CLEAR low gave no wrong word at any corner with 10 us a decision, and one at each corner with 6 us, the step from 10 uA down to a 1% lead at 2 uA (development runs on the extracted core before the loser-take-all mode was built; not rerun since).

## Area and layout

The analog macro, wta_macro, is 972 by 107.4 um (104,390 um2, from its layout). The core sits at the right, with the nine comparators abutted under its cell row, one under each cell. The bias tree and replica stack sit to its left above a band of met1 lines that carries the core's buses out to them, with y_boost and the mode buffer below the band, and two supply spines on met4 between the blocks and the core (design note on the macro layout).

| Block | Size | Row on the block alone | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| wta_core | 600 x 92.2 um | core_separation, a 1% leader's z over every other z | 209 mV | 169 mV | 235 mV | 150 mV min |
| comparator (nine) | 60 x 15.2 um | comparator_offset, INP less INN at the trip | -0.58 mV | 1.95 mV | -1.56 mV | 10 mV either way |
| | | comparator_delay, 100 mV under VTH to 40 mV over and back, slower edge | 40 ns | 40 ns | 45 ns | 0.5 us max |
| bias_tree | 198 x 52 um | bias_tree_ratio, worst output against IBIAS times its ratio | 6.18 % | 1.39 % | 8.71 % | 12 % max |
| | | bias_tree_ceiling, the ceiling current at a winner's z | 24.23 uA | 24.38 uA | 24.12 uA | 21 to 25.5 uA |
| replica_stack | 134.5 x 50 um | replica_vmcg, VMCG less x against a core cell's MCG | 0.66 mV | 1.13 mV | 1.34 mV | 10 mV max |
| | | replica_vth, VTH less x against a core cell's M2 | 9.65 mV | 7.56 mV | 12.03 mV | 15 mV max |
| y_boost | 59.2 x 32.6 um | boost_threshold, x's rise for half the boost | 87.5 mV | 68.6 mV | 105.8 mV | 40 to 115 mV |
| mode_buffer | 10.4 x 25.4 um | mode_buffer_settle, edge to every output within 10 mV of its rail, at 1.5 and 1.98 V | 71.8, 37.2 ns | 86.6, 38.0 ns | 60.6, 36.3 ns | 100 ns max |
| wta_macro | 972 x 107.4 um | macro_margin, each cell leading by 1% at 10 uA in both modes, least of z over VTH and VTH over the others | 66.7 mV | 59.1 mV | 73.0 mV | 30 mV min |

Every block and the macro pass Magic's full DRC and the kit's KLayout deck with no error and match their netlists in LVS, each in its own configuration of the same sign-off run. The macro's LEF abstract (`build/layout/wta_macro.lef`, from `make layout`) carries each pin on its own metal and every other shape under obstruction, and passes signoff's LEF check.

| Side | Pins | Layer |
|---|---|---|
| top | IIN[7:0] (x = 489 + 60 i um, above each input mirror), IBIAS (x = 201.1 um) | met2 |
| bottom | WIN[7:0], WIN_FLOOR (x = 491.5 + 60 i um) | met2 |
| left | MODE (y = 11.4 um), CLEAR (y = 14.2 um) | met2 |
| top and bottom | VDD (x = 363 to 367 um), VSS (x = 357 to 361 um) | met4 |
| right | VDD (y = 52.6 to 65.6 um), VSS (y = 15.2 to 25.2 um) | met2 |

VDD and VSS should be fed at both sides. Solved as resistive lines at typical sheet resistances (`python3 layout/strap_drop.py`), the core's straps with the macro's spines and met5 straps keep the supply between any two input cells within 56 uV at 20 uA inputs in WTA and 58 uV at a 25 uA common current in LTA, and within 92 and 78 uV fed from the left side alone. Capacitance-only extraction cannot show these drops.

The routed logic, with its mode flop, takes 2,496 um2 of standard cells on a die of 80.2 by 80.2 um (6,426 um2), with 0 routing violations and 0 errors of the kit's KLayout DRC deck in its GDS (the flow rows of the sign-off run named under "Characteristics"). It has no LVS of its own beyond the router's.

![macro](wta_macro.png)

The drawn core alone:

![drawn core](wta_core.png)

## Curves

The offset of cell 3 against cell 4 at 10 uA in both modes, from the 40 fixed-seed mismatch samples of the offset bench, each sample running both modes on one draw (`signoff sim signoff/wta.toml offset --corner tt` in `make datasheet`, run on a fresh clone of commit 9e1371d, extracted core with its own mismatch). The seeds are those of the offset rows, so the sigmas match the tables above.

![offset histogram](offset_histogram.png)

The winner's loop gain and phase at 10 uA in both modes, broken at the follower M2 of cell 0 (`signoff sim signoff/wta.toml loop` in `make datasheet`, same clone, schematic, every corner). On that clone the loop step exited with 1, because lta_loop_zero_input misses and stands in the pending list, and make stopped there. The plot script (`doc/plots/make_plots.py`) was then run on its own on the same run folders, and the Makefile now goes on past that exit.

![loop gain](loop_gain.png)

## Not covered

- Noise is estimated only by ngspice's .noise about the settled operating point of a 1% lead, at tt and ss_cold (design note on noise). ngspice has no periodic noise analysis and its devices are silent in transient, so no bench sees noise during a decision.
- The model follows a mode change at once, where the transistors' input mirrors keep sourcing the last WTA current for about half a microsecond (design note on the model). The SETTLE rule's points start from an operating point in their own mode.
- At the crossing ff, 1.98 V, 85 C with high resistors and capacitors, the LTA case with every input over the ceiling reads no bit or an input bit instead of NONE, with the clear phase and without it (design note on the crossing runs).
- Without CLEAR, the loser-take-all step down to a 1% lead at 2 uA takes 14.8 to 16.0 us against its row's 10 us, and the loser-take-all loop with the winner's input at zero has 30 to 41 deg of phase margin against 50 deg. Both rows stand in the pending list.
- The resolve rows use nominal devices. With mismatch, a lead must exceed the cell-to-cell offset (sigma 1.24% in WTA and 0.95% in LTA at tt) to be resolved reliably.
- The crossings of the supply, temperature and passive ranges have not been run in the loser-take-all mode, nor on the drawn macro.
- The decision-time curves, their transistor points and the SETTLE table come from the circuits before the macro was drawn and were not rerun on it.
- The routed logic has no LVS of its own, and its GDS and the macro's are not placed together.
