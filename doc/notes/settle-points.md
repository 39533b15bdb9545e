# Transistor points of the decision-time curves

The datasheet's curves of decision time against lead and level come from the real-number model. `make points` runs the decision benches on the transistors at ten points of those curves, in both modes and at the three sign-off corners, so that the curves can be held against the circuit. It is not part of `make check` or CI.

The points are six leads at 10 uA (0.5, 1, 2, 5, 10 and 25%), three more levels at a 10% lead (2, 4 and 18 uA, beside 10 uA) and a 1% lead at 2 uA. In WTA cell 7 steps from the level times (1 - lead) to the level times (1 + lead) with a 10 ns edge at 2 us, and the other seven sit at the level. In LTA cell 7 steps down from the level times (1 + lead) to the level times (1 - lead), and every pin is sunk by the fixture's array_sink, mirrored from its reference as in the LTA decision bench. The stimulus is the model's own (`step_rows` in benches/model.py), so both sides see the same breakpoints.

## How the points are run

benches/points.py writes one deck a point and mode under `build/points/decks/`, each the decision bench's deck (benches/decision.sp or benches/decision_lta.sp) with its eight match currents and its tran stop replaced. It also writes `build/points/points.toml`, which includes signoff/wta.toml and adds one bench a deck, and runs them with `signoff sim build/points/points.toml ... --corner tt,ss_cold,ff_hot -j 4`. Every run therefore uses signoff's corners, headers and extraction, with the drawn core extracted (capacitance only) and the other blocks from their schematics, as in `signoff sim signoff/wta.toml decision`. Each ngspice run takes one thread.

The decision time is measured by the decision bench's own function (`decision` in benches/measure.py), from the step's midpoint to the last comparator output's last crossing, with the final word cell 7 alone. A record must end at least 10 us after the last output change. The first record runs 20 us past the step, and a point that misses the rule (or whose final word is not cell 7 alone) is run again with 80 us and then 320 us. A point that still misses it after 320 us is written as `unsettled`. The results go to `build/points/points.csv` with the columns `mode, corner, level_ua, lead_pct, transistor_us`.

We ran `make points` once, on 2026-12-26 at commit ae7dc91, whose circuits are those of e1b6fa2. The 60 runs and three longer reruns took 701 s of wall time, four at a time on eight cores shared with other work. Only the LTA 1% lead at 2 uA needed a second record (80 us), at all three corners, because its last change came 10.7 to 11.5 us after the step. No point was left unsettled.

## Results on the transistors

Winner-take-all:

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 uA, 0.5% | 3.38 us | 3.13 us | 3.52 us |
| 10 uA, 1% | 2.41 us | 2.27 us | 2.44 us |
| 10 uA, 2% | 1.98 us | 1.93 us | 1.89 us |
| 10 uA, 5% | 1.31 us | 1.49 us | 1.12 us |
| 10 uA, 10% | 0.772 us | 0.904 us | 0.652 us |
| 10 uA, 25% | 1.72 us | 0.402 us | 1.19 us |
| 2 uA, 10% | 3.80 us | 4.22 us | 3.31 us |
| 4 uA, 10% | 1.95 us | 2.19 us | 1.68 us |
| 18 uA, 10% | 0.393 us | 0.529 us | 0.332 us |
| 2 uA, 1% | 9.27 us | 8.48 us | 9.72 us |

Loser-take-all:

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 uA, 0.5% | 8.14 us | 7.82 us | 7.72 us |
| 10 uA, 1% | 5.78 us | 6.20 us | 5.12 us |
| 10 uA, 2% | 3.68 us | 4.02 us | 3.21 us |
| 10 uA, 5% | 1.90 us | 2.09 us | 1.64 us |
| 10 uA, 10% | 1.08 us | 1.19 us | 0.952 us |
| 10 uA, 25% | 0.482 us | 0.512 us | 0.442 us |
| 2 uA, 10% | 4.33 us | 4.65 us | 3.89 us |
| 4 uA, 10% | 2.52 us | 2.75 us | 2.23 us |
| 18 uA, 10% | 0.577 us | 0.632 us | 0.502 us |
| 2 uA, 1% | 11.41 us | 10.68 us | 11.54 us |

The 10 uA, 10% points agree with the decision_time and lta_decision_time rows in the README to the two decimals given there. LTA is slower than WTA at every point except 25% at tt and ff_hot, and 2.1 to 2.7 times slower at leads of 0.5 and 1% at 10 uA. The WTA 25% point at tt and ff_hot is slower than the 5% point, which is explained below.

## Model against the transistors

The model in both modes was compared with the same points, on the model of commit 043a88f: `make model-curves` (the model_lta bench at the three corners, whose parameter files hold both modes, then `benches/model.py curves` in each mode), then

```
python3 benches/model.py compare --points build/points/points.csv --model build/model --mode wta,lta --out build/points/model_error.csv
```

which prints and writes the model's time at each point with its error, (model - transistors) / transistors, and flags every point outside 10%. Winner-take-all:

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 uA, 0.5% | 3.38 us, +0.2 % | 3.06 us, -2.3 % | 3.54 us, +0.6 % |
| 10 uA, 1% | 2.36 us, -2.0 % | 2.15 us, -5.3 % | 2.40 us, -1.5 % |
| 10 uA, 2% | 1.98 us, +0.0 % | 1.81 us, -6.3 % | 1.99 us, +5.0 % |
| 10 uA, 5% | 1.38 us, +5.1 % | 1.55 us, +4.2 % | 1.18 us, +4.9 % |
| 10 uA, 10% | 0.778 us, +0.8 % | 0.896 us, -0.9 % | 0.66 us, +1.2 % |
| 10 uA, 25% | 1.16 us, -32.6 % (outside) | 0.384 us, -4.5 % | 1.04 us, -12.1 % (outside) |
| 2 uA, 10% | 3.95 us, +3.8 % | 4.43 us, +5.1 % | 3.44 us, +3.9 % |
| 4 uA, 10% | 1.99 us, +2.2 % | 2.27 us, +3.3 % | 1.72 us, +2.0 % |
| 18 uA, 10% | 0.403 us, +2.7 % | 0.468 us, -11.5 % (outside) | 0.339 us, +2.0 % |
| 2 uA, 1% | 9.11 us, -1.7 % | 8.27 us, -2.4 % | 9.60 us, -1.2 % |

Loser-take-all:

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 uA, 0.5% | 7.54 us, -7.4 % | 7.52 us, -3.9 % | 5.76 us, -25.4 % (outside) |
| 10 uA, 1% | 6.41 us, +10.9 % (outside) | 6.96 us, +12.3 % (outside) | 4.94 us, -3.5 % |
| 10 uA, 2% | 4.05 us, +10.1 % (outside) | 4.54 us, +12.9 % (outside) | 3.31 us, +3.0 % |
| 10 uA, 5% | 1.96 us, +3.2 % | 2.18 us, +4.3 % | 1.67 us, +1.4 % |
| 10 uA, 10% | 1.07 us, -1.3 % | 1.18 us, -1.2 % | 0.938 us, -1.4 % |
| 10 uA, 25% | 0.453 us, -6.0 % | 0.485 us, -5.3 % | 0.416 us, -5.8 % |
| 2 uA, 10% | 4.41 us, +1.9 % | 4.93 us, +6.0 % | 3.78 us, -2.8 % |
| 4 uA, 10% | 2.48 us, -1.7 % | 2.76 us, +0.2 % | 2.14 us, -4.1 % |
| 18 uA, 10% | 0.599 us, +3.8 % | 0.652 us, +3.1 % | 0.535 us, +6.6 % |
| 2 uA, 1% | 10.35 us, -9.3 % | 10.56 us, -1.2 % | 9.21 us, -20.2 % (outside) |

Nine of the sixty points are outside 10% after three recorded attempts in each mode (below). Four are slow and five fast. The datasheet's SETTLE rule takes the slower of model and transistors at every point, so a point where the model is fast is covered by the transistors' figure.

## Attempts

Winner-take-all, with the model before the loser-take-all mode as the start (25% at tt and ff_hot 80.6 and 75.7% fast, 18 uA at ss_cold 11.3% fast):

1. The common-gate devices' share of the tails got its own slope in x (s_x), which the clear phase in LTA needed. The 25% points did not move (80.7 and 75.7% fast).
2. y_boost's current lags x by one pole, with the time constant from a step of the held x in the block deck (0.17 us from 20 ns after the step at tt). The winner now overshoots and rings. 25% at tt read 1.14 us, 33.7% fast, and ff_hot 12.1% fast (scratch runs of the curves at tt and the curves run above).
3. Two equal poles in place of one, with the same 63% time from the step (0.19 us), for the dead time that the block deck shows before the rise: 1.15 us, 33.1% fast at tt. One pole was kept, with the 63% time taken from the step (1.16 us, 32.6% fast).

Its winner still rings less deep than the transistors', so the last crossing comes one swing earlier. 18 uA at ss_cold moved from 11.3 to 11.5% fast.

Loser-take-all, from the first model with that mode:

1. c_z taken as in WTA, at a 1% loser (1.03 pF at tt): the points at tt were 10 to 34% slow at leads of 10% or less and 17% slow at 18 uA (34.3% at 1% and 10 uA).
2. c_z taken at the winner (0.69 pF): 5.6% slow at 1% and 10 uA, but 9 to 23% fast at leads of 5% and more and at low levels, because a loser climbing from its low z now saw too little capacitance.
3. The pin's capacitance joins z below the cascode's knee (c_pin, z_pin, w_pin from the block deck): the table above. At tt every point is within -9.3 to +10.9%.

A chord of M1P's output current over the climb (0.3 V to the winner's z) in place of its slope at the winner was measured but not put in the model: it gives 8.4 Mohm at 10 uA against 7.8 Mohm, which would slow the model's climb further where it is already slow.

## Points outside 10%

We ran the three points again on the same commit with every z and the replica's VTH saved, together with 25% at ss_cold and 18 uA at tt for contrast:

```
python3 benches/points.py run --out build/points_nodes --nodes --only wta:tt:10:25 --only wta:ff_hot:10:25 --only wta:ss_cold:18:10 --only wta:ss_cold:10:25 --only wta:tt:18:10
```

The model's levels come from a scratch testbench around model/wta_model.sv with the parameters of the `make model-curves` run above. Its operating point at power-up gives the levels before the step (old inputs) and the settled loser level (new inputs), and a run through the step gives the winner's z.

| Point | VTH | Old leaders before the step, transistors and model | Old leaders at the end, transistors, and the model's settled loser level |
|---|---|---|---|
| 10 uA, 25%, tt | 0.938 V | 0.905, 0.904 V | 0.137, 0.141 V |
| 10 uA, 25%, ff_hot | 0.870 V | 0.831, 0.830 V | 0.157, 0.157 V |
| 10 uA, 25%, ss_cold | 0.988 V | 0.959, 0.959 V | 0.121, 0.129 V |
| 18 uA, 10%, ss_cold | 0.988 V | 0.959, 0.959 V | 0.204, 0.208 V |
| 18 uA, 10%, tt | 0.938 V | 0.905, 0.904 V | 0.225, 0.226 V |

The old leaders are not what sets these points. Before the step the seven of them tie 29 to 39 mV under VTH, so none of their outputs is high and none has to fall. Their final levels sit 0.7 to 0.9 V under VTH and agree with the model's settled loser level within 8 mV. The time is set by the new winner alone.

| Point | Winner's z crosses VTH, transistors and model | Winner's z at its peak, transistors and model | Lowest winner's z after the peak, transistors and model | Final z |
|---|---|---|---|---|
| 10 uA, 25%, tt | 0.287, 0.279 us | 1.46, 1.19 V | 0.884, 1.003 V | 1.010 V |
| 10 uA, 25%, ff_hot | 0.247, 0.233 us | 1.46, 1.14 V | 0.810, 0.941 V | 0.949 V |
| 10 uA, 25%, ss_cold | 0.357, 0.330 us | 1.43, 1.50 V | 0.996, 1.046 V | 1.054 V |
| 18 uA, 10%, ss_cold | 0.477, 0.410 us | 1.35, 1.25 V | 1.039, 1.046 V | 1.055 V |
| 18 uA, 10%, tt | 0.337, 0.346 us | 1.28, 1.11 V | 0.925, 1.003 V | 1.010 V |

Times are from the step's midpoint. The final z is the transistors' at the end of the record. The model's peak of 1.50 V at ss_cold is its clamp at VDD.

- 25% at tt and ff_hot. The first rise agrees with the model (cell 7's output rises at 0.337 us against the model's 0.334 us at tt, and at 0.297 us against 0.288 us at ff_hot). After it the transistors' winner overshoots to 1.46 V and rings back under VTH, to 54 mV under it at tt and 60 mV under it at ff_hot. Its comparator follows, so cell 7's output falls and rises again (at 1.26 and 1.29 us, then 1.65 and 1.72 us at tt, and at 1.13 and 1.18 us at ff_hot), and the last crossing comes at 1.72 and 1.19 us. The model's winner peaks lower and falls to its final level without passing it, so the model keeps its first crossing.
- 25% at ss_cold. The ring stops 8 mV over VTH (0.996 against 0.988 V), so the output does not fall and the point stays within 4.5%. At 18 uA and tt the winner dips 13 mV under VTH for about 30 ns, which the comparator does not follow.
- 18 uA at 10% at ss_cold. There is no second crossing. The model's winner crosses VTH 67 ns before the transistors' (0.410 against 0.477 us), from about the same start (0.192 against 0.186 V), so the model's winner rises faster at this level and corner. The comparator delay after the crossing is about the same (59 ns in the model, 50 ns on the transistors).

To rule out the time step, the tt 25% deck was run once more with a 1 ns maximum step (scratch configuration, same extracted core). Cell 7's output gave the same five edges within 16 ns, the last at 1.727 us against 1.718 us, with the winner's z at 1.46 V at its peak and 0.878 V at its lowest.

The model of this section is the one before the attempts above, whose curve at 25% understated the transistors' time at tt and ff_hot by a factor of up to 5.2. With y_boost's lag it rings too, but still reads 32.6% fast at tt. 15 and 20% were not run on the transistors, so the datasheet takes the rule at leads over 10% from the 25% point's transistor figure.
