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

The runs were made on 2026-12-25 at revision 5d0f891 (resolve and core) and at 1aa359a (the others, same circuits). Every bench ran on the extracted core except loop, which builds the macro from the schematic leaves.

| Corner | winner_1pct wrong words | 1% margin | decision time | hand-over time | loop margin at 10 uA, 2 uA | bias current | core separation | pin, MN0 VDS at 20 uA |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0 | 86 mV | 1.35 us | 3.22 us | 91.4, 78.0 deg | 52.1 uA | 239 mV | 0.249, 0.278 V |
| ff_hot_low | 0 | 97 mV | 1.01 us | 2.20 us | 77.1, 67.5 deg | 50.8 uA | 250 mV | 0.188, 0.361 V |
| ff_cold_low | 0 | 91 mV | 1.07 us | 2.47 us | 84.0, 76.2 deg | 49.4 uA | 214 mV | 0.173, 0.200 V |
| ss_cold_high | 0 | 120 mV | 1.34 us | 3.32 us | 98.8, 88.8 deg | 51.9 uA | 248 mV | 0.249, 0.581 V |
| ff_cold_high | 0 | 119 mV | 0.99 us | 2.42 us | 85.8, 77.2 deg | 51.1 uA | 247 mV | 0.193, 0.659 V |
| ff_hot_rc_high | 0 | 144 mV | 1.30 us | 3.37 us | 97.7, 84.6 deg | 58.1 uA | 296 mV | 0.316, 0.713 V |
| ss_cold_rc_low | 0 | 92 mV | 1.10 us | 2.48 us | 79.8, 73.7 deg | 48.7 uA | 215 mV | 0.159, 0.191 V |

Every row that these benches judge holds at every crossing, against the same limits as the sign-off corners. The 0.5% stretch case also gave no wrong word at any crossing. The lowest figures are these:

- The input pin falls to 0.159 V at 20 uA at ss, 1.5 V, -20 C with low resistors, because R3 sets the VCASN step and runs low there. That is still above the 0.15 V of the pin's level.
- The loop margin at 2 uA falls to 67.5 degrees at ff, 1.5 V, 85 C, close to the 67.8 degrees at ff_hot.
- The hand-over is slowest with high capacitors (3.37 us at ff_hot_rc_high), because every Cc and CZ is larger.

No case failed, so no row was added and nothing from these runs stands in the pending list. The offset, function and supply-square benches were not run at the crossings.
