# Runs at the crossings of the ranges

The sign-off corners pair slow devices with the cold, low-supply end and fast devices with the hot, high-supply end. We also ran the short benches once at the crossings that the ranges allow, outside CI, with `signoff sim benches/crossings.toml BENCH --corner NAME`. That file adds seven corners to the three of the macro.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.5 V | 85 C | high |
| ff_hot_low | ff | 1.5 V | 85 C | low |
| ff_cold_low | ff | 1.5 V | -20 C | low |
| ss_cold_high | ss | 1.98 V | -20 C | high |
| ff_cold_high | ff | 1.98 V | -20 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |
| ss_cold_rc_low | ss | 1.5 V | -20 C | low |

## Winner-take-all at revision c278e15

The runs below were made on 2026-12-25 at revision c278e15, after the changes for decisions at low levels (design note on decisions at low levels). Every bench ran on the extracted core except loop, which builds the macro from the schematic leaves. The core bench belongs to signoff/wta_core.toml, whose corners cannot take the crossings' resistor and capacitor settings, so it ran with `signoff sim signoff/wta_core.toml core --corner C --at ...` at the five crossings that move only the supply and temperature, and not at ff_hot_rc_high or ss_cold_rc_low.

| Corner | winner_1pct wrong words | 1% margin | decision time | handover_time | handover_low_level | loop margin at 10 uA, 2 uA | bias current | core separation | pin, MN0 VDS at 20 uA |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0 | 69 mV | 0.80 us | 3.12 us | 7.87 us | 84.8, 93.2 deg | 52.4 uA | 198 mV | 0.249, 0.278 V |
| ff_hot_low | 0 | 73 mV | 0.60 us | 2.23 us | 7.34 us | 82.3, 78.2 deg | 51.0 uA | 205 mV | 0.188, 0.361 V |
| ff_cold_low | 0 | 62 mV | 0.64 us | 2.37 us | 6.54 us | 83.9, 91.6 deg | 49.6 uA | 173 mV | 0.173, 0.200 V |
| ss_cold_high | 0 | 56 mV | 0.86 us | 3.09 us | 7.20 us | 78.5, 109.8 deg | 52.1 uA | 197 mV | 0.249, 0.581 V |
| ff_cold_high | 0 | 60 mV | 0.66 us | 2.24 us | 6.45 us | 81.8, 92.9 deg | 51.3 uA | 195 mV | 0.193, 0.659 V |
| ff_hot_rc_high | 0 | 75 mV | 0.83 us | 2.49 us | 9.03 us | 74.5, 101.1 deg | 58.3 uA | not run | not run |
| ss_cold_rc_low | 0 | 58 mV | 0.67 us | 2.54 us | 6.20 us | 84.0, 88.6 deg | 48.9 uA | not run | not run |

Every row that these benches judge holds at every crossing, against the same limits as the sign-off corners. The 0.5% stretch case also gave no wrong word at any crossing. The lowest figures are these:

- handover_low_level reaches 9.03 us at ff, 1.98 V, 85 C with high resistors and capacitors, where the time constant of z and the gap under the winner are both largest. Its first run at this crossing, with the replica of VTH at W = 3 um, gave 10.23 us against the row's 10 us. That miss was mended by the replica at W = 2.5 um before these runs (design note on decisions at low levels, attempt 8), and the case stays in the row.
- The core separation falls to 173 mV at ff, 1.5 V, -20 C, against the row's 150 mV.
- The input pin falls to 0.173 V at 20 uA at ff, 1.5 V, -20 C, above the 0.15 V of the pin's level. The earlier runs gave 0.159 V at ss_cold_rc_low, which the core bench could not reach this time.
- The 1% margin falls to 56 mV at ss, 1.98 V, -20 C, set by the gap of VTH under the winner.
- The supply square gave no false transition at any crossing.

No case is open after the mend above, so nothing from these runs stands in the pending list. The offset and function benches were not run at the crossings.

## Both modes at revision 8a110d0

We ran the short benches again at the seven crossings on 2026-12-25, in both modes, on the circuits of the sign-off run named in the README, with `signoff sim benches/crossings.toml decision decision_lta resolve loop psr psr_lta start handover --corner ss_hot_low,ff_hot_low,ff_cold_low,ss_cold_high,ff_cold_high,ff_hot_rc_high,ss_cold_rc_low -j 5`. Every bench ran on the extracted core except loop, which builds the macro from the schematic leaves. The limits are those of the sign-off corners.

| Corner | WTA 1% margin | LTA 1% margin | decision, WTA and LTA | loop margin at 10 uA, WTA and LTA | LTA loop margin at 20, 2, 1 uA | LTA loop margin, winner at zero |
|---|---|---|---|---|---|---|
| ss_hot_low | 69 mV | 85 mV | 0.84, 1.18 us | 82.9, 76.3 deg | 87.4, 75.9, 85.7 deg | 36.6 deg |
| ff_hot_low | 73 mV | 89 mV | 0.64, 0.93 us | 78.2, 66.1 deg | 75.3, 65.9, 79.1 deg | 28.4 deg |
| ff_cold_low | 63 mV | 69 mV | 0.68, 0.95 us | 81.2, 72.3 deg | 81.1, 72.5, 81.5 deg | 30.6 deg |
| ss_cold_high | 57 mV | 65 mV | 0.90, 1.24 us | 77.8, 84.9 deg | 93.1, 82.5, 87.6 deg | 39.7 deg |
| ff_cold_high | 60 mV | 68 mV | 0.69, 0.98 us | 79.3, 72.3 deg | 80.8, 73.8, 81.7 deg | 30.2 deg |
| ff_hot_rc_high | 75 mV | 91 mV | 0.86, 1.21 us | 72.2, 81.5 deg | 90.9, 82.5, 88.3 deg | 38.6 deg |
| ss_cold_rc_low | 58 mV | 65 mV | 0.73, 0.98 us | 82.7, 68.3 deg | 77.5, 69.0, 79.9 deg | 30.5 deg |

Every 1% case read right in both modes, as did the 0.5% stretch case, and the supply square gave no false transition in either mode. The hand-over bench, with CLEAR low:

| Corner | handover_time | WTA 1% cases at 2 uA, worst | LTA ceiling to a 1% lead at 2 uA, and its swap | LTA step down (lta_step_down_low_level) |
|---|---|---|---|---|
| ss_hot_low | 2.20 us | 8.26 us | 6.70, 6.42 us | 10.3 us |
| ff_hot_low | 2.49 us | 7.71 us | 3.80, 6.98 us | 12.1 us |
| ff_cold_low | 2.51 us | 6.87 us | 3.67, 8.26 us | 14.4 us |
| ss_cold_high | 3.27 us | 7.51 us | 11.43, 8.61 us | 16.2 us |
| ff_cold_high | 2.37 us | 6.76 us | 3.48, 8.11 us | 14.8 us |
| ff_hot_rc_high | no value | no value | no value | no value |
| ss_cold_rc_low | 2.72 us | 6.54 us | 4.10, 7.87 us | 14.2 us |

Two rows miss at a crossing, and neither can stand in the pending list, which holds only what fails at the sign-off corners. We list them here, in the README and in the design review:

- handover_low_level at ss, 1.98 V, -20 C: the ceiling cell handing over to a 1% smallest input at 2 uA takes 11.43 us against 10 us. It is the LTA case that the hand-over bench holds 24 us.
- At ff, 1.98 V, 85 C with high resistors and capacitors the LTA ceiling case (every input at 26 uA) ends its window with input 2 high and the ceiling cell low, so the hand-over bench stops there (`handover: measure failed: lta_ceiling: word 001000000 at the end of its window, expected 100000000`) and its three rows have no value at that crossing. We did not look further. The likeliest cause is that the ceiling's eleven units sink more there than the array's output gives from its 26 uA reference.

lta_step_down_low_level, already pending, takes 10.3 to 16.2 us where it was measured, and lta_loop_zero_input, then pending too, 28.4 to 39.7 deg. The start bench did not run in that call, because the worktree had no cosim build. It ran afterwards on the same circuits with `signoff sim benches/crossings.toml start --corner` (the same seven) `-j 7`, extracted core, the logic in d_cosim:

| Corner | start_low_level | 25% lead at 20 uA from START | wrong words of 16 |
|---|---|---|---|
| ss_hot_low | 7.49 us | 2.44 us | 0 |
| ff_hot_low | 6.06 us | 2.81 us | 0 |
| ff_cold_low | 5.39 us | 2.77 us | 0 |
| ss_cold_high | 6.50 us | 2.25 us | 0 |
| ff_cold_high | 5.33 us | 2.51 us | 0 |
| ff_hot_rc_high | 7.19 us | 2.03 us | 1 |
| ss_cold_rc_low | 5.91 us | 3.19 us | 0 |

start_low_level holds at every crossing. The one wrong word at ff_hot_rc_high is the LTA ceiling case again (`lta_previous_ceiling: word 000000000 at the end of its window, expected 100000000`), which no row judges in the start bench.

## MND at the crossings, revision 770acd1

The same benches ran at the seven crossings on revision 770acd1, which had MND, a low-threshold nfet beside MPD (design note on loser-take-all at low levels). At ff, 1.5 V, -20 C with low resistors and capacitors the LTA 1% case at 10 uA read no bit high for every cell, with the winner's z 1.4 mV under VTH, where the design without MND keeps 69 mV. That is why MND was taken out. The LTA ceiling case at ff, 1.98 V, 85 C with high resistors and capacitors failed there too, with every bit low, so that failure does not come from MND. With MND the LTA step down took 6.1 to 8.4 us where it was measured, and handover_low_level stayed under 8.3 us where it was measured.


## The loop with the losers far under the winner, revision 57b0a2e

The loop bench gained the others at 5 and 2 uA beside 9 and 9.9 uA, with the winner at 10 uA, when the losers deep in triode were found to leave the winner's loop 24 to 36 deg (design note on loop compensation). With CXY in every cell we ran it once at the twelve points where 1.5 and 1.98 V cross -20 and 85 C, in tt, ss and ff devices, with `signoff sim signoff/wta.toml loop --corner tt,ss_cold,ff_hot --at vdd=V --at temp=T` on 2026-12-26. The process corner brings its resistors and capacitors (high with ss, low with ff). The cells are schematic, with the bias blocks extracted, as in the sign-off run.

| Process | Supply | Temperature | WTA, others at 9.9, 9, 5 and 2 uA | worst, and its unity-gain frequency | LTA at 10 uA | LTA, winner at zero |
|---|---|---|---|---|---|---|
| tt | 1.5 V | -20 C | 130.7, 115.1, 82.4, 79.3 deg | 79.3 deg, 5.26 MHz | 93.9 deg | 70.0 deg |
| tt | 1.5 V | 85 C | 127.5, 117.9, 86.9, 83.6 deg | 83.6 deg, 4.15 MHz | 109.8 deg | 63.8 deg |
| tt | 1.98 V | -20 C | 133.9, 111.4, 81.0, 78.3 deg | 78.3 deg, 5.53 MHz | 93.8 deg | 69.4 deg |
| tt | 1.98 V | 85 C | 126.8, 113.9, 85.5, 82.3 deg | 82.3 deg, 4.35 MHz | 102.6 deg | 64.2 deg |
| ss | 1.5 V | -20 C | 133.9, 103.6, 80.7, 77.1 deg | 77.1 deg, 5.17 MHz | 90.8 deg | 76.5 deg |
| ss | 1.5 V | 85 C | 131.0, 112.1, 85.6, 82.4 deg | 82.4 deg, 4.17 MHz | 103.1 deg | 70.7 deg |
| ss | 1.98 V | -20 C | 139.4, 106.7, 80.4, 77.8 deg | 77.8 deg, 5.52 MHz | 89.6 deg | 77.3 deg |
| ss | 1.98 V | 85 C | 131.1, 108.6, 84.2, 81.2 deg | 81.2 deg, 4.38 MHz | 97.9 deg | 70.7 deg |
| ff | 1.5 V | -20 C | 126.1, 118.7, 84.0, 80.8 deg | 80.8 deg, 5.24 MHz | 100.8 deg | 62.3 deg |
| ff | 1.5 V | 85 C | 123.3, 116.3, 89.0, 85.5 deg | 85.5 deg, 4.04 MHz | 125.2 deg | 57.4 deg |
| ff | 1.98 V | -20 C | 127.7, 115.6, 82.3, 79.4 deg | 79.4 deg, 5.49 MHz | 100.7 deg | 61.6 deg |
| ff | 1.98 V | 85 C | 121.9, 116.1, 87.6, 84.2 deg | 84.2 deg, 4.25 MHz | 111.0 deg | 58.0 deg |

The others at 2 uA set the worst case at every point, and it holds 77.1 deg or more against the 50 deg of loop_phase_margin. The loser-take-all loop holds 89.6 deg or more at 10 uA and 57.4 deg or more with the winner's input at zero. The other benches were not rerun at these points for this change.
