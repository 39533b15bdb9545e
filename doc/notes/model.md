# Real-number model of the macro

model/wta_model.sv is a SystemVerilog model of the macro from its eight input currents to its nine comparator outputs. It has the pins of the analog part of wta_macro, so the logic bench can drive wta_decode from it, and the datasheet takes its long sweeps from it. Its parameters come from block runs at each corner, and the model bench holds it to the transistors on the decision stimulus and on 20 input vectors.

## Pins

| Pin | Direction | Type | Use |
|---|---|---|---|
| iin0 to iin7 | in | real, A | match current of each input pin |
| lta | in | logic | loser-take-all mode, the macro's MODE; an unknown value keeps the mode in use |
| clear | in | logic | the macro's CLEAR, which lifts y to VDD |
| win0 to win7, win_floor | out | logic | comparator outputs, the floor or ceiling cell last |

The parameter file is named by the plusarg `+params=PATH`. It holds one `name value` line per parameter in SI units, with `#` comments. A missing file or parameter stops the simulation with `$fatal`. The loser-take-all parameters and the clear switch are read when the mode or CLEAR is first used, so a file from the winner-take-all block runs alone serves a run that uses neither. The state advances in fixed steps of `STEP_NS` (1 ns), cut into shorter steps where a z is held near VSS (below), so the outputs change only at whole steps. At time 0, after the inputs of that instant have been applied, the model starts from the operating point of those inputs in the mode given, so its outputs are 0 or 1 from time 0.

## Equations

Each of the nine cells (eight inputs and the floor cell) has its z, and a Cc with its series Rc to the shared y. In WTA the floor cell takes `i_floor`, and in LTA it is the ceiling cell and sinks `i_ceiling`.

- z: `C_z(z) dz/dt = I_cell(z) - i_c`, with `i_c = (z - v_c - y) / r_c` through the Rc and `c_c dv_c/dt = i_c` across the Cc.
- y: `c_y dy/dt = 9 ibcg - I_MCG(x, y) + boost + I_clear(y) + sum of i_c`. When the winner's z lifts x, MCG turns off and y rises at the summed IbCG, plus the y_boost current once x sits well above its replica level.
- WTA cell: `I_cell = I_in - I_M1`. M1 and MP2 together take `I_M1 = I_s(y) - I_s(y - z) + T(z) (z - z_win) / R_z`, the forward less the reverse square law `I_s(v) = beta_m1 / 2 (v - vt_m1)^2` (zero below vt_m1), with `T = (I_s(y) - I_s(y - z)) / I_s(y)` held between 0 and 1. `R_z = r_z (I_s / 10 uA)^-r_z_exponent` is ro of M1 in parallel with ro of MP2. Below the overdrive voltage M1 leaves saturation, and a z pulled under ground through its Cc turns M1 round, so it feeds z from ground.
- LTA cell: `I_cell = I_M1P - (I_in + i_sink) tanh(z / v_sat)`. M1P gives `I_M1P = F(VDD - y) - F(z - y) - T(z) (z - z_win) / R_p`, with `F(v) = i_spec_p ln(1 + exp((v - vt_p) / s_p))^2`, which runs from weak to strong inversion because M1P (360/1) carries 2 to 25 uA at a few tens of mV of overdrive. `R_p = r_p (F / 10 uA)^-r_p_exponent`. A losing z pulls its pin out of the array's saturation, and the sink fades out towards VSS as the tanh.
- C_z: `c_z` in WTA. In LTA a z under the winner's pin voltage takes its cascode MN0 out of saturation, and the pin with the array's output joins z: `C_z = c_z + c_pin / (1 + exp((z - z_pin) / w_pin))`.
- x: the followers and the common-gate devices (MCG and the sense device of y_boost) share the tails, `i_follower sum exp((z_i - x - z_win + x_rep) / s_follower) + i_cg exp(-(x - x_rep) / s_x) = i_follower + i_cg`. This is solved at every evaluation. A lone winner settles at `z_win` with x at `x_rep`, and a tie of k cells settles `s_follower ln k` lower.
- `I_MCG = 9 ibcg exp(-(x - x_rep) / s_cg) (1 - exp(-(y - x) / s_cg))`. y_boost's current follows `i_boost / (1 + exp(-(x - x_rep - x_boost) / s_boost))` with a lag of one pole, `tau_boost d(boost)/dt = that - boost`.
- CLEAR: `I_clear = i_clear (1 - (1 - (VDD - y) / v_clear)^2)` for `VDD - y` under `v_clear`, and `i_clear` above it, while clear is high.
- Comparators: each integrates `z - vth - cmp_offset` between `-cmp_charge_rise` and `+cmp_charge_fall`, decides on its sign, and its output follows the decision after `cmp_delay_rise` or `cmp_delay_fall`. A ramp of slope S across the threshold is thus delayed by `t0 + sqrt(2 Q / S)`.

The loop's parameters (c_z, c_c, r_c, c_y, ibcg, s_cg, i_cg, s_x, x_rep, i_follower, s_follower, z_win, the boost's four and vth) are measured in each mode, because the mode switches move them: in LTA M1P's gate hangs on y (c_y 13.8 pF against 3.9 pF at tt), and y_boost's WTA branch is off. A change of the lta input loads the other set at the next step, with z, v_c and y carried over. The comparators are the same in both modes.

The nineteen states (z, v_c, y) and the boost advance by fourth-order Runge-Kutta at each step. The loop's fastest mode has a period near 50 ns. A z held near VSS has a faster pole, through M1 in triode while y is high (the clear phase in WTA, about 1 ns at tt) or through a pin sink in compliance in LTA (a few ns). Each step is therefore cut into as many substeps as keep that pole inside the method's stable range with margin, which matters only where the logic bench runs the model at 4 ns. The operating point at power-up is found by bisection on y, with each z solved for that y.

## Parameters

benches/model.py runs its block decks at the corner, on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (the extracted core, the other blocks from their schematics), and fits the parameters from them. benches/model_blocks.sp wires the blocks as wta_macro does, with x, y and every z brought out behind holding sources that are open while the macro runs free, and benches/model_blocks_lta.sp is its twin in LTA, with each pin sunk by the array's nfet_01v8 output as in the LTA benches. The model bench (`benches/model.py corner`) runs the WTA decks, and the model_lta bench (`corner --mode lta`) runs both, so its parameter file serves the model in both modes. In LTA the loop's parameters are measured as in WTA with cell 7 the smallest by 1%, except that the capacitances are taken by moving the winner's z, because a loser's z has pulled its pin out of saturation.

| Parameter | Meaning | Measured from |
|---|---|---|
| vdd | supply | the corner |
| i_floor | floor current | operating point, cell 7 leading by 1% at 10 uA |
| z_win, vth | lone winner's z, comparator threshold | the same operating point |
| vt_m1, beta_m1 | M1 square law | y of a lone winner (1% lead) at 2, 10 and 20 uA, least squares of sqrt(I) on y |
| r_z, r_z_exponent | R_z at 10 uA and its power of the level | winner less 1% loser over 1% of the level, at 2, 10 and 20 uA |
| s_follower | follower slope | lone winner against the seven-way tie of the decision stimulus, over ln 7 |
| x_rep, ibcg, s_cg | replica level of x, IbCG of one cell, common-gate slope | current into a held y while x is swept with every input off (followers off): zero crossing, then a fit of `9 ibcg (1 - exp(-(x - x_rep) / s_cg))` within -60 to +40 mV of x_rep |
| i_boost, x_boost, s_boost | y_boost | what that fit leaves above x_rep: the steady value, its half point and its 25 to 75% width |
| i_follower, i_cg | tail current left to the followers at x_rep, and what the common-gate devices take there | current into the held x in the same sweep, at x_rep and 6 s_cg above it |
| c_z, c_c, c_y | capacitances | every z, x and y held at the 10 uA operating point, z0 and then y moved at 10 kHz: c_c from the current into y, c_z and c_y from the driving-point currents less the Cc |
| r_c | series resistor of Cc | the Cc branch from z0 to y at 1 MHz |
| s_x | slope of the common-gate devices' share of the tails in x | x at which the held x takes no current in the sweep above (the common-gate devices carry the whole tails), against x_rep |
| tau_boost | y_boost's lag | x held at its 10 uA level with every input off steps up 150 mV in 2 ns, and the current into the held y reaches 63% of its rise |
| i_ceiling, i_sink | ceiling current, each cell's own sink in LTA | y held at VDD (every M1P off), z7 and the ceiling cell's z held at the lone winner's level |
| i_spec_p, vt_p, s_p | M1P | y of a lone LTA winner (1% under the others) at 2, 10 and 20 uA against its pin current plus i_sink, least squares in log I |
| r_p, r_p_exponent | M1P's output resistance and its power of the level | slope of the current into the lone winner's z, swept 40 mV with x and y held, at the three levels |
| v_sat | fade of a pin's sink | the seven-way tie with cell 7 10% above it, where cell 7's z has pulled its pin out of saturation: the law's M1P current at that z against the pin's current plus i_sink |
| c_pin, z_pin, w_pin | pin capacitance on a low z | the winner's z held at 0.15 to 0.35 V and moved at 10 kHz, against its capacitance at its own level: the step's height, half point and width |
| i_clear, v_clear | MCLR | current into a held y from VDD - 1 V to VDD with CLEAR high less that with CLEAR low |
| cmp_offset | trip point less VTH | DC sweep of one comparator with its flop load, VBN and VTH from the bias tree and replica stack (benches/model_comparator.sp) |
| cmp_delay_*, cmp_charge_* | fixed delay and integrated overdrive of each edge | ramps across VTH at 0.02 to 2 V/us, least squares of the delay on 1/sqrt(slope) |

The block decks and the vector decks run without ngspice's HSPICE compatibility, under which every point of the x sweep needed gmin stepping and the deck took ten times as long. Their operating points agree within 1 uV either way, and the 20 LTA vectors' outputs within 1 fV (tt, development run of the vector deck both ways). The decision decks of the comparison run as signoff runs its own, with it.

Values from the runs of `make model-curves`, which runs the bench at the three corners (below), on the design before the low-level changes (CZ 0.5 pF, Cc 1 pF with Rc 250 kohm, M1 at W/L 7/7, the VTH replica at W/L 10/1). The present values are in the section "After the low-level changes" below.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_floor | 1.066 uA | 1.010 uA | 1.095 uA |
| c_z, c_c, c_y | 0.81, 1.02, 3.34 pF | 0.91, 1.14, 3.48 pF | 0.73, 0.91, 3.28 pF |
| r_c | 252 kohm | 272 kohm | 229 kohm |
| ibcg, s_cg | 73.9 nA, 37.8 mV | 72.8 nA, 34.2 mV | 73.6 nA, 42.8 mV |
| x_rep, i_follower, i_cg | 0.276 V, 16.93 uA, 1.85 uA | 0.282 V, 16.94 uA, 1.79 uA | 0.259 V, 16.95 uA, 1.89 uA |
| z_win, s_follower | 1.016 V, 53.1 mV | 1.063 V, 47.3 mV | 0.952 V, 59.3 mV |
| vt_m1, beta_m1 | 0.519 V, 227 uA/V2 | 0.573 V, 290 uA/V2 | 0.460 V, 178 uA/V2 |
| r_z, r_z_exponent | 2.56 Mohm, 0.74 | 2.02 Mohm, 0.75 | 2.72 Mohm, 0.80 |
| i_boost, x_boost, s_boost | 3.12 uA, 96.7 mV, 15.0 mV | 2.79 uA, 86.2 mV, 13.4 mV | 3.35 uA, 107.3 mV, 17.2 mV |
| vth, cmp_offset | 0.882 V, +0.4 mV | 0.939 V, -1.9 mV | 0.802 V, +1.3 mV |
| cmp_delay_rise, cmp_delay_fall | 42.3, 24.9 ns | 41.0, 21.0 ns | 42.0, 31.0 ns |
| cmp_charge_rise, cmp_charge_fall | 0.171, 0.138 mV us | 0.173, 0.120 mV us | 0.232, 0.193 mV us |

model/params_tt.txt is the tt file, written by `make model` for the logic bench.

## Comparison with the transistors

The model bench (`signoff sim signoff/wta.toml model --corner C`, and the rows model_decision_time and model_winner in sign-off) runs two comparisons at each corner.

- Decision time: the stimulus is read from benches/decision.sp (cell 7 stepping from 9 to 11 uA with a 10 ns edge at 2 us, the others at 10 uA) and run on the macro in ngspice and on the model in Icarus. Both times run from the step's midpoint to the last comparator output's last crossing, and model.decision_error_pct is the magnitude of their difference over the transistors' time.
- Winner: the 20 vectors of tests/cases/model_vectors.txt (winners from 2 to 20 uA, leads of 1 to 25% over the runner-up, every cell winning two or three times) are settled on the macro by an operating point each, and on the model by its own operating point at power-up, held for 300 ns. model.winner_mismatches counts vectors whose nine-bit words differ, and a transistor output between 10 and 90% of VDD or a model word that changes during the hold counts as a mismatch.

Results from `make model-curves` (its `signoff sim signoff/wta.toml model --corner tt,ss_cold,ff_hot`), extracted core, on the design before the low-level changes (CZ 0.5 pF, Cc 1 pF with Rc 250 kohm, M1 at W/L 7/7, the VTH replica at W/L 10/1):

| Corner | Transistors | Model | model.decision_error_pct | model.winner_mismatches |
|---|---|---|---|---|
| tt | 1.111 us | 1.146 us | 3.1 % | 0 |
| ss_cold | 1.422 us | 1.396 us | 1.8 % | 0 |
| ff_hot | 0.929 us | 0.943 us | 1.5 % | 0 |

The bench takes about a minute a corner on one core, for four ngspice runs and 21 model runs in turn. Icarus runs the model at about 0.5 ms a step, so the 22 us of the decision stimulus take about 10 s. On the drawn macro the transistors' two runs (the decision stimulus and the vectors, in the subfolder `transistors`) take about as long as the block runs, and they run beside them, since neither needs the other's results.

## Datasheet curves

`make model-curves` runs the bench at the three corners and then `benches/model.py curves`, which steps cell 7 from the level times (1 - lead) to the level times (1 + lead) with a 10 ns edge, the others at the level, and measures as the decision bench does. It writes `build/model/decision_vs_lead.csv` (10 uA, leads of 0.5 to 25%), `build/model/decision_vs_level.csv` (10% lead, levels of 2 to 18 uA) and `build/model/decision_low_level.csv` (a 1% lead at 2 uA), each with the columns `corner, level_ua, lead_pct, decision_time_us`. A point whose record ends less than 10 us after its last change is run again with a record four times as long.

With `--mode lta` cell 7 steps down, from the level times (1 + lead) to the level times (1 - lead), the testbench is given `+lta=1` and each file name starts with `lta_`. Until benches/model_tb.sv reads that plusarg the command stops at once with an error, because vvp would ignore it and run the LTA stimulus on the WTA model. `benches/model.py compare` joins the curves with the transistor points of `make points` and flags every point where the model is more than 10% off (design note on the transistor points of the decision-time curves).

The run of `make model-curves` on the design before the low-level changes (CZ 0.5 pF, Cc 1 pF with Rc 250 kohm, M1 at W/L 7/7, the VTH replica at W/L 10/1) gave these times. At 10 uA:

| Lead | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 % | 9.79 us | 14.32 us | 9.54 us |
| 1 % | 5.75 us | 5.92 us | 5.57 us |
| 2 % | 4.42 us | 4.22 us | 4.14 us |
| 5 % | 2.30 us | 2.69 us | 1.90 us |
| 10 % | 1.15 us | 1.40 us | 0.94 us |
| 15 % | 0.74 us | 0.89 us | 0.59 us |
| 20 % | 0.56 us | 0.66 us | 0.45 us |
| 25 % | 0.45 us | 0.53 us | 0.36 us |

At a 10% lead:

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2 uA | 7.10 us | 8.07 us | 6.10 us |
| 3 uA | 4.69 us | 5.37 us | 4.00 us |
| 4 uA | 3.45 us | 3.99 us | 2.92 us |
| 6 uA | 2.19 us | 2.56 us | 1.82 us |
| 8 uA | 1.54 us | 1.84 us | 1.27 us |
| 10 uA | 1.15 us | 1.40 us | 0.94 us |
| 12 uA | 0.88 us | 1.10 us | 0.73 us |
| 15 uA | 0.65 us | 0.80 us | 0.52 us |
| 18 uA | 0.51 us | 0.62 us | 0.40 us |

We checked the curves against the transistors with the decision deck's stimulus changed to each point (development runs on the extracted core, decks made from the bench's own decision deck at that corner).

| Point | Corner | Transistors | Model | Model against transistors |
|---|---|---|---|---|
| 10 uA, 0.5% | tt | 10.54 us | 9.79 us | -7.1 % |
| 10 uA, 1% | tt | 6.15 us | 5.75 us | -6.5 % |
| 10 uA, 25% | tt | 0.472 us | 0.450 us | -4.7 % |
| 2 uA, 10% | tt | 7.02 us | 7.10 us | +1.2 % |
| 10 uA, 0.5% | ss_cold | 17.15 us | 14.32 us | -16.5 % |
| 10 uA, 1% | ss_cold | 6.54 us | 5.92 us | -9.5 % |

The model is fast at small leads, and most so at 0.5% at ss_cold. There the model settles the seven old leaders only 6 mV under VTH (0.933 V against 0.940 V), so the last crossing comes from a slow approach, and a few mV of error in the losers' level move it by microseconds. The other points of the curves were not compared with the transistors.

## After the low-level changes

The cell was changed for decisions at low levels (design note on decisions at low levels): CZ 0.25 pF, Cc 0.5 pF with Rc about 400 kohm, M1 at W/L 9.8/5 and the VTH replica at W/L 2.5/1. The model's equations did not change. `make datasheet` (its `make model-curves`) was run again on 2026-12-25 on the redrawn, extracted core, with these parameters:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_floor | 1.066 uA | 1.010 uA | 1.095 uA |
| c_z, c_c, c_y | 0.55, 0.52, 3.07 pF | 0.61, 0.58, 3.18 pF | 0.50, 0.46, 3.00 pF |
| r_c | 404 kohm | 439 kohm | 366 kohm |
| ibcg, s_cg | 74.1 nA, 37.8 mV | 73.0 nA, 34.2 mV | 73.8 nA, 42.8 mV |
| x_rep, i_follower, i_cg | 0.275 V, 16.92 uA, 1.86 uA | 0.281 V, 16.93 uA, 1.80 uA | 0.258 V, 16.94 uA, 1.90 uA |
| z_win, s_follower | 1.012 V, 51.2 mV | 1.057 V, 44.9 mV | 0.947 V, 57.1 mV |
| vt_m1, beta_m1 | 0.519 V, 439 uA/V2 | 0.571 V, 550 uA/V2 | 0.461 V, 348 uA/V2 |
| r_z, r_z_exponent | 2.07 Mohm, 0.74 | 1.66 Mohm, 0.75 | 2.27 Mohm, 0.77 |
| i_boost, x_boost, s_boost | 3.12 uA, 97.3 mV, 15.0 mV | 2.79 uA, 86.7 mV, 13.4 mV | 3.36 uA, 107.9 mV, 17.2 mV |
| vth, cmp_offset | 0.946 V, +0.4 mV | 0.999 V, -2.5 mV | 0.875 V, +1.3 mV |
| cmp_delay_rise, cmp_delay_fall | 42.6, 23.6 ns | 42.1, 19.8 ns | 42.3, 28.8 ns |
| cmp_charge_rise, cmp_charge_fall | 0.162, 0.124 mV us | 0.161, 0.106 mV us | 0.218, 0.184 mV us |

The comparisons of the same run:

| Corner | Transistors | Model | model.decision_error_pct | model.winner_mismatches |
|---|---|---|---|---|
| tt | 0.732 us | 0.744 us | 1.6 % | 0 |
| ss_cold | 0.834 us | 0.843 us | 1.1 % | 0 |
| ff_hot | 0.622 us | 0.628 us | 1.0 % | 0 |

The curves of that run are in the datasheet ("Decision time against lead and level"), with twelve points rerun on the transistors at tt and ss_cold (development runs on the extracted core, decks made as above). The model was within -6.7 to +3.8% of them. At 0.5% and ss_cold it now reads 3.0% fast, where it read 16.5% fast before. The losers' final levels against VTH were not recorded in these runs, so the cause of the change is not shown here.

## After the loser-take-all mode

The loser-take-all mode added switches, M1P's parked gate line and the sinks to every cell, and split y_boost (design note on the loser-take-all mode). The model had no LTA mode then and its equations did not change; its WTA parameters were taken again by the model bench in the fresh-clone CI run of commit 04b96d0 (`signoff run signoff/wta.toml`, extracted core), and `model/params_tt.txt` holds that run's tt set:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_floor | 1.066 uA | 1.010 uA | 1.090 uA |
| c_z, c_c, c_y | 0.60, 0.52, 3.93 pF | 0.69, 0.58, 3.93 pF | 0.55, 0.46, 3.90 pF |
| r_c | 401 kohm | 434 kohm | 362 kohm |
| ibcg, s_cg | 68.1 nA, 37.4 mV | 65.5 nA, 33.8 mV | 70.2 nA, 42.6 mV |
| x_rep, i_follower, i_cg | 0.269 V, 16.99 uA, 1.77 uA | 0.272 V, 17.02 uA, 1.68 uA | 0.254 V, 16.98 uA, 1.84 uA |
| z_win, s_follower | 1.004 V, 51.2 mV | 1.047 V, 45.0 mV | 0.942 V, 57.1 mV |
| vt_m1, beta_m1 | 0.519 V, 439 uA/V2 | 0.571 V, 550 uA/V2 | 0.461 V, 348 uA/V2 |
| r_z, r_z_exponent | 2.07 Mohm, 0.74 | 1.67 Mohm, 0.75 | 2.26 Mohm, 0.77 |
| i_boost, x_boost, s_boost | 3.92 uA, 86.0 mV, 15.5 mV | 1.71 uA, 63.1 mV, 11.3 mV | 3.88 uA, 98.9 mV, 17.5 mV |
| vth, cmp_offset | 0.938 V, +0.4 mV | 0.988 V, -2.3 mV | 0.870 V, +1.3 mV |
| cmp_delay_rise, cmp_delay_fall | 42.6, 23.7 ns | 41.9, 20.0 ns | 42.3, 29.0 ns |
| cmp_charge_rise, cmp_charge_fall | 0.163, 0.126 mV us | 0.163, 0.109 mV us | 0.218, 0.184 mV us |

Against the run above, c_y grew by 0.86 pF and c_z by about 0.05 pF, and ibcg fell by 5 to 10%. The boost's full current rose at tt and ff_hot and fell from 2.79 to 1.71 uA at ss_cold; in WTA its output now passes through MOUTB and its n-channel drain switch MSWB besides MOUT, and the cause of the fall at ss_cold was not examined further. The comparisons of the same run:

| Corner | Transistors | Model | model.decision_error_pct | model.winner_mismatches |
|---|---|---|---|---|
| tt | 0.772 us | 0.778 us | 0.8 % | 0 |
| ss_cold | 0.904 us | 0.897 us | 0.8 % | 0 |
| ff_hot | 0.652 us | 0.660 us | 1.2 % | 0 |

`make datasheet` was run on a clone of the same commit, and its curves and twelve points rerun on the transistors are in the datasheet ("Decision time against lead and level"). The twelve points were run with `signoff sim` on a scratch configuration whose decks are the decision bench's with the stimulus changed; the model was within -6.2 to +5.1% of them, slow by 5.1% at 2 uA and ss_cold and fast by 6.2% at a 2% lead and ss_cold.

## Both modes and the clear phase

The model gained the loser-take-all cell, the mode and clear inputs, the clear switch on y, y_boost's lag and the common-gate devices' own slope in x (equations above), and the logic bench now runs the model in both modes from the decoder's MODE and CLEAR. Each addition came from a run that the model failed to follow:

- CLEAR in LTA. With the x law of the WTA fit (slope s_cg), the logic bench's first LTA decisions after CLEAR read no bit after 250 cycles, because the model's x fell only to 0.10 V with every z low and MCG pulled y down from VDD at 2.8 uA. The held x of the LTA block deck takes no current at 0.06 V, where MCG sinks about 7 uA from y. The common-gate devices' share of the tails now has its own slope s_x, fitted at that point (44 and 48 mV at tt in WTA and LTA, against s_cg of 37 and 34 mV), and the bench gives 0 failures.
- The LTA capacitance. Taken like WTA's at a 1% loser, c_z read 1.03 pF at tt, because that z (0.28 V) has pulled its cascode out of saturation and carries the pin. The model was then 10 to 34% slow at leads of 10% or less. Taken at the winner, c_z is 0.69 pF, and the pin's 1.41 pF joins only below about 0.23 V. With both, the LTA points at tt came within -9.3 to +10.9% (design note on the transistor points).
- The WTA ring at a 25% lead. y_boost's current follows a step of x after about 0.1 us and reaches 63% of its rise 0.19 us after the step at tt (block run above). With a lag of that size the model's winner overshoots and rings as the transistors' does, though less deep.

The parameters of the LTA cell, of the loop in LTA and of the clear switch, from `make model-curves` in `make datasheet` on a fresh clone of commit 9e1371d (its `signoff sim signoff/wta.toml model_lta --corner tt,ss_cold,ff_hot`, extracted core):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_ceiling, i_sink | 23.98, 1.47 uA | 24.23, 1.57 uA | 23.77, 1.38 uA |
| i_spec_p, vt_p, s_p | 1.63 mA, 1.207 V, 110 mV | 2.09 mA, 1.295 V, 97 mV | 0.159 mA, 0.944 V, 109 mV |
| r_p, r_p_exponent | 7.51 Mohm, 0.09 | 7.22 Mohm, 0.14 | 5.67 Mohm, 0.20 |
| v_sat | 58.9 mV | 52.4 mV | 65.4 mV |
| c_pin, z_pin, w_pin | 1.41 pF, 0.225 V, 47 mV | 1.35 pF, 0.235 V, 48 mV | 1.54 pF, 0.215 V, 41 mV |
| i_clear, v_clear | 157 uA, 0.81 V | 55 uA, 0.46 V | 239 uA, 1.07 V |
| lta_c_z, lta_c_c, lta_c_y | 0.69, 0.52, 13.83 pF | 0.69, 0.58, 14.67 pF | 0.68, 0.47, 13.15 pF |
| lta_ibcg, lta_s_cg, lta_s_x | 14.9 nA, 34.2 mV, 47.7 mV | 13.6 nA, 30.0 mV, 43.2 mV | 15.3 nA, 39.8 mV, 52.2 mV |
| lta_x_rep, lta_z_win, lta_vth | 0.204, 0.934, 0.858 V | 0.204, 0.973, 0.907 V | 0.198, 0.883, 0.794 V |
| lta_i_boost, lta_tau_boost | 0.27 uA, 0.61 us | 0.26 uA, 0.66 us | 0.28 uA, 0.55 us |
| tau_boost (WTA) | 0.19 us | 0.17 us | 0.19 us |

The M1P law is fitted through three points, so vt_p and s_p trade against i_spec_p and mean little apiece. In LTA the net current into y above x_rep is only 9 lta_ibcg, 0.13 uA at tt against 0.61 uA in WTA, so something on y sinks about 0.45 uA in that mode at y's 10 uA level. We did not trace it. The model takes it as measured.

The comparisons of the same run, for the row lta_model_decision_time on the LTA decision stimulus (cell 7 stepping 11 to 9 uA, the others at 10 uA) and lta_model_winner on the 20 vectors of tests/cases/model_vectors_lta.txt (smallest inputs 1 to 25% under the runner-up, six of them at or under 3 uA, every cell winning two or three times):

| Corner | Transistors | Model | decision_error_pct | winner_mismatches |
|---|---|---|---|---|
| tt | 1.082 us | 1.068 us | 1.3 % | 0 |
| ss_cold | 1.192 us | 1.177 us | 1.2 % | 0 |
| ff_hot | 0.952 us | 0.938 us | 1.4 % | 0 |

The model bench in WTA gave 0.83, 0.91 and 1.20% with no mismatch on the same model (`signoff sim signoff/wta.toml model --corner tt,ss_cold,ff_hot`, development run on the model of commit 043a88f). The sign-off run named in the README holds both pairs of rows.

The logic bench (benches/logic.py) runs wta_decode around the model at 4 ns steps, with the model's lta and clear driven by the decoder. Its LTA part now decides on the model's own words: every cell the smallest at 5 uA and at 2 uA, a tie, an input under the ceiling, every input over it, every input at zero, and the mode changes while BUSY and while CLEAR is high. Because CLEAR now clears the model, a SETTLE of 0 or 5 latches the cleared word (MULTI with no bit set), and those cases expect it. The forced comparator words, which test the decode alone, moved to a bench of their own without the model (tests/logic/wta_decode_words_tb.sv), so that the model does not run through 750 us of words that it does not drive. A standalone run gave 0 failures in all three benches in 113 s (development run on commit 043a88f), against about 200 s for the bench before.

## Every input removed

The first form of the M1 law scaled the saturated current by `1 - (1 - z / V_ov)^2` and never turned M1 round. When every input was removed (logic bench, the no-input case at tt), y fell under vt_m1 and pulled the losers' z under ground through their Cc. The factor then grew negative and large, so a negative z drew still more current out of itself, z ran away within 20 ns and the solution for x stopped converging. The forward less the reverse square law is the same in and above triode, and for a z under ground it feeds z from ground, as the turned-round device does. The model now settles on the floor cell about 4 us after the inputs go (scratch testbench at tt), and the decision time and the 20 vectors are unchanged (`signoff sim signoff/wta.toml model --corner tt`: 1.146 us against 1.111 us, 3.1%, no mismatch).

## What the model leaves out

- Mismatch. Every cell is nominal, so the model has no offset, and an exact tie stays a tie.
- The input mirrors' own dynamics and the 5 Mohm source at each pin. The pin takes about 50 nA through that resistor, the same for every cell.
- MP2 leaving saturation near VDD, apart from the clamp of z at VDD.
- The supply. The model has no supply pin, so the supply square and start-up are not modelled.
- Supply and temperature inside a corner. A point moved with `--at` needs block runs of its own.
- The asymmetry of M1's gate-drain capacitance (about 0.1 pF more from y into z than from z into y at 10 uA), which the model takes as one Cc.
- The foot of y_boost. Its logistic puts a few nA into y at the replica level, where the block carries pA.
- The follower law is exponential and fitted on a seven-way tie, and the M1 law is a square law fitted from 2 to 20 uA.
- y collapsing to x when every input is removed is only roughly followed through MCG's saturation factor, and was not compared with the transistors. The losers' z dip to about -0.25 V there, where the drain junctions, which the model leaves out, would start to conduct.
- The mode change itself. The model switches its laws and parameters at once, while the transistors' input mirrors keep sourcing the last WTA current into z for about half a microsecond after a change into LTA, and VBN dips (design note on the clear phase). A decision that follows a mode change is therefore faster in the model.
- The LTA cell's laws are fitted about the lone winner at 2 to 20 uA. The climb of a loser from its low z through the cascode's knee is followed only through c_pin's step and the sink's tanh.
- CXY's path from x to y. x has no state of its own in the model, so the 1 pF of CXY (design note on loop compensation) is counted in c_y as capacitance to ground, and a move of x does not reach y through it. The model keeps to the loop's slow part, where y integrates MCG's current, and its loop is not compared with the transistors' above about 1 MHz.
- The clear switch is fitted over the last volt under VDD. At CLEAR's release the model's y falls through MCG as fitted near x_rep and at the point where the common-gate devices take the tails, and was not compared with the transistors over the whole fall.

## Planted fault

tests/faults/replica_outputs_swapped.patch swaps the two outputs of the replica stack in the macro's placement (layout/wta_macro.tcl takes the VMCG and VTH ports at each other's heights; before the macro was drawn it swapped them in spice/wta_macro.spice), so the cells' MCG take VTH as their gate bias and the comparators take VMCG as their threshold. The winner's z rises by the difference and the threshold falls by it, so the seven old leaders of the decision stimulus start about 90 mV above the threshold in place of about 30 mV, and the transistors decide later. The block runs wire the blocks themselves and do not see the slip, while the transistor runs use the extracted wta_macro. In an earlier `signoff run signoff/wta.toml --only faults`, with the slip in spice/wta_macro.spice, the transistors took 1.70, 1.84 and 1.61 us at tt, ss_cold and ff_hot against 1.15, 1.40 and 0.94 us from the model, so model.decision_error_pct read 32.7, 24.1 and 41.5% against the specification's limit of 20%, and model_decision_time failed at every corner.
