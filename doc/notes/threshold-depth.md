# Comparator threshold deeper than planned

The plan put VTH 60 to 100 mV under the winner's z, with an eight-way tie 50 to 75 mV under it. In the kit the winner's follower M2 (W/L 10/1 at about 17 uA) is in moderate inversion, so a nominal eight-way tie sits 102 to 127 mV under a lone winner (development runs of a stand-in array, schematic), and a wider M2 would not move it enough (W=40 still leaves 84 to 108 mV).

We keep VTH from an M2 replica at about 1/18 of the winner's current density, 126 to 162 mV under the winner's z in the same runs, so a tie still reads above VTH. The 1% loser then has to fall further, which the resolve bench covers (margin 128 mV or more in the full sign-off run of 2026-12-24, schematic). S1 in the design review is covered in the logic as well, because MULTI rises when all nine bits are low.
