# Hand-over to the floor cell is slow at ss_cold

When every input drops from a two-way tie to zero, the function bench read MULTI in place of NONE at ss_cold with a 6 us settling count. The falling z pull x down through the followers, so MCG turns fully on and discharges y to about 0 V. All M1 are then off, the floor cell's z runs to VDD, x follows it up and MCG turns off, so y recovers only at the summed IbCG over C_y (about 13 pF). Rising y lifts every z through its Cc, and the old leaders stay above VTH for about 12 us (development run of the whole macro at ss, 1.5 V, -20 C, schematic).

Fix so far: IbCG raised from 30 to 60 nA, which the loop tolerates (phase margin 84 degrees or more on every corner in the full sign-off run of 2026-12-24, schematic). A rerun of that development deck with 60 nA cut the time above VTH to about 8 us, and the function bench uses SETTLE of 150 cycles. A clamp that stops x from falling far below its replica level would remove the collapse itself, and is left open for the corner work.
