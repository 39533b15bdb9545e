# Comparator kickback on z

When every block was extracted, handover_low_level read 10.07 us at ff_hot on the macro, over its 10 us, where the schematic blocks had given 9.93 us. The case is the loser-take-all swap of a 1% smallest input at 2 uA. Near its end the old winner's z creeps through VTH at about 27 mV/us, so a few millivolts on z cost a tenth of a microsecond.

Runs of the hand-over bench at ff_hot, each with some blocks extracted and the rest from their schematics (scratch configurations, not committed):

| Extracted | handover_low_level |
|---|---|
| none but the core | 9.93 us |
| every block but the comparator | 9.93 us |
| the comparator alone | 10.04 us |
| every block | 10.04 us |
| every block, the comparator without its 0.76 fF of wiring between INP and ota | 9.96 us |
| the whole macro as placed | 10.07 us |

Cause. INP drove M1, whose drain is the OTA's output node (ota). When the comparator trips, ota swings about 1.5 V, and the layout's coupling from the M1 gates to the ota columns and track pushes z back against its crossing.

Fix. INP now drives M2, on the load's diode side, where the node moves by tens of millivolts, and INN (VTH) drives M1 on the output side. VTH is decoupled by 1 pF and shared by the nine comparators, so the kick on it is small and common. The sense of the OTA's output is then reversed, and a minimum inverter (M8 1/0.15, M9 0.42/0.15) restores it. The same run with a netlist edited this way gave 9.91 us at ff_hot. The new tile's own rows and the macro's figures are in the design note on the comparator layout and the README.

In the sign-off run of commit 3e54510 (README), with the whole macro extracted, handover_low_level read 9.57, 8.25 and 9.88 us at tt, ss_cold and ff_hot. The swap also took about 16 uA off the supply at 1.8 V (197.1 against 213.7 uA in WTA, 121.3 against 137.6 uA in LTA, bias bench at tt). A loser's output node now sits low rather than near VDD, where M6 (2/0.5) had not quite turned off, so the eight losers' first inverters no longer draw current through M7.
