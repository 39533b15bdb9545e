# Plain Cc left too little phase margin

With Cc alone from y to each z, the winner's loop had 40 to 48 degrees at 10 uA (development runs of the cell array, schematic). The losers at 9 uA sit with z near 0.15 to 0.2 V and M1 just out of saturation, so their Cc are Miller-multiplied onto y. Reaching 60 degrees that way needed IbCG of 5 nA or less, and still left 46 degrees at 2 uA.

Fix: a res_high_po of about 250 kohm (W=0.35, L=250) in series with each Cc puts a left-half-plane zero near crossover. With IbCG later raised to 60 nA, the loop bench gives 84 degrees or more at 10 uA on every corner in the full sign-off run of 2026-12-24 (schematic).

The resistor then let supply edges onto z. MP2's drain junction and Cgd couple about 90 fF from VDD into z, and behind the resistor z had only about 30 fF to ground at high frequency, so a 100 mV square moved z by up to 130 mV at ss_cold. Fix: CZ, 0.5 pF of MIM from each z to VSS, which brings the movement to 5 to 9 mV and the gain margin from about 10 to 19 dB (development runs, schematic). CZ later went to 0.25 pF, Cc to 0.5 pF and Rc to about 400 kohm for faster decisions at low levels (design note on decisions at low levels).
