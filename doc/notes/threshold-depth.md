# Comparator threshold deeper than planned

The plan put VTH 60 to 100 mV under the winner's z, with an eight-way tie 50 to 75 mV under it. In the kit the winner's follower M2 (W/L 10/1 at about 17 uA) is in moderate inversion, so a nominal eight-way tie sits 102 to 127 mV under a lone winner (development runs of a stand-in array, schematic), and a wider M2 would not move it enough (W=40 still leaves 84 to 108 mV).

We keep VTH from an M2 replica at about 1/18 of the winner's current density, 126 to 162 mV under the winner's z in the same runs, so a tie still reads above VTH. The 1% loser then has to fall further, which the resolve bench covers (margin 128 mV or more in the full sign-off run of 2026-12-24, schematic). S1 in the design review is covered in the logic as well, because MULTI rises when all nine bits are low.

For decisions at low levels the replica was later narrowed to W/L 2.5/1 at the same 1 uA, about a quarter of the winner's current density (design note on decisions at low levels). VTH now sits 58 to 72 mV under the winner's z at 10 uA with a 1% lead (resolve margin in the sign-off run named in the README, extracted), so by the ratio of current densities a nominal eight-way tie now sits under VTH, and MULTI then rises through the all-zero rule. That level was not simulated on its own. The function bench's eight-way tie slot leaves ONE_HOT open and judges the flags, and it reads MULTI at every corner in the same run.
