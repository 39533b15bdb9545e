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
