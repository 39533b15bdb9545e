# Hand-over to the floor cell

When every input drops from a two-way tie to zero, the function bench read MULTI in place of NONE at ss_cold with a 6 us settling count. The falling z pull x down through the followers, so MCG turns fully on and discharges y to about 0 V. All M1 are then off, the floor cell's z runs to VDD, x follows it up and MCG turns off, so y recovers only at the summed IbCG over C_y (about 13 pF). Rising y lifts every z through its Cc, and the old leaders stay above VTH for about 12 us (development run of the whole macro at ss, 1.5 V, -20 C, schematic).

IbCG was raised from 30 to 60 nA, which the loop tolerates (phase margin 84 degrees or more on every corner in the full sign-off run of 2026-12-24, schematic). A rerun of that development deck with 60 nA cut the time above VTH to about 8 us, and the function bench then used SETTLE of 150 cycles at 10 MHz.

y_boost now drives up to 4 uA into y while x sits 70 to 90 mV or more above its replica level, as described in the design note on the hand-over boost. The inputs_removed case of the handover bench, which removes every input 6 us after a 25% lead at 20 uA has changed hands, settles on the floor cell in 2.52 us at ss_cold, 2.06 us at tt and 1.73 us at ff_hot (`signoff sim` of the handover bench, schematic). y still collapses through MCG, so the floor cell's own 1 uA, which must lift its z from near 0 V before x rises, now sets this time. The function bench now clocks the logic at 50 MHz with SETTLE of 252 cycles (5.04 us), the datasheet's rule for the 5 us hand-over limit.
