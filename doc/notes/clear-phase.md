# Clear phase at START

A continuous-time winner-take-all array remembers its last winner. After a step down in level the old winner's z still sits far above every loser, and the new winner must first climb that distance on its own small lead current. Without a clear phase a 1% lead at 2 uA taking over from a 1% lead at 10 uA settles in 19.4 to 20.2 us in LTA on the extracted core, and sequences of inputs that the project did not write read the previous winner alone as a clean result (architecture, "A decision that forgets the last one"). Each START now begins with a clear phase that pulls every z down together, so the decision starts with every cell a loser and is ordered by the inputs alone.

## Circuit

| Device | Block | Size | Reason |
|---|---|---|---|
| MCLR | y_boost | pfet_01v8 4/0.5 | switch from VDD onto y while CLRL is low |
| MP3 | mode_buffer | pfet_01v8 2/0.5 | inverter from CLEAR (VCCD level) to CLRL, weak like MP1 because a 1.6 V high leaves it 0.38 V of VSG at 1.98 V |
| MN3 | mode_buffer | nfet_01v8 4/0.15 | pulls CLRL low against MP3 whatever VCCD is |

With y at VDD every M1 is fully on in WTA and every M1P off in LTA, so every z falls to VSS, the floor or ceiling cell's too. At CLEAR's fall y comes back down through MCG at the tails' current and the decision runs from there. MCLR only has to outrun the tails' summed current through MCG (about 16 uA). It gives 42 uA at ss, -20 C with VSG of 1.5 V and 0.3 V across it, and 2.8 pA of leakage into y at ff, 85 C with its gate at VDD (development operating points of the device alone), against about 60 nA of IbCG a cell. Its gate-drain overlap kicks y only at CLEAR's fall, when y is being released anyway.

One inverter is enough, because the switch needs only the active-low phase. The mode buffer's first pair drives the mode switches as before.

## Length of CLEAR

wta_decode holds CLEAR high for CLEAR_CYCLES clock cycles after every START and starts the SETTLE count at its fall. We took the length from the start bench with CLEAR driven as the logic gives it. Worst of the ten 1% cases at 2 uA, from START to a settled, correct word:

| CLEAR | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 50 cycles (1.0 us) | 6.42 us | 6.92 us | 6.55 us | start bench with CLEAR and MODE from PWL sources timed as the logic's, extracted core |
| 30 cycles (0.6 us) | 6.03 us | 6.65 us | 6.14 us | start bench with the logic in d_cosim, extracted core |

With 30 cycles, y is within 0.12 V of VDD 0.3 us after CLEAR rises at every corner, and at CLEAR's fall every z of the cases that keep their mode is at 0.21 V or less (the highest in lta_after_25pct_20ua at tt), against 0.85 to 1.0 V for a settled winner. The longer CLEAR cleared further but only delayed the release, and was slower in every case. CLEAR_CYCLES is a parameter of wta_decode, so the product value is in the RTL and the benches take it from there.

## A change into LTA is not cleared within CLEAR

In the case lta_after_wta (a WTA word, then START with LTA high) every z stands at 1.35 to 1.50 V when CLEAR falls, with y at VDD. The current comes from the input side. At the mode change MN0's drain leaves the diode MP1 for z, but the gate charge of MP1 and MP2 (about 8 pF) stays on the diode node, so MP2 keeps sourcing the last WTA input current into z and only lets go as MP1 slowly charges that node towards VDD. Every z is under 0.1 V 0.53 to 0.62 us after CLEAR's fall, and the case still settles in 6.03, 6.68 and 5.47 us at tt, ss_cold and ff_hot, the slowest case at ss_cold. A switch that pulls the diode node to VDD in LTA would clear it within CLEAR, but it sits in the drawn core and the row is met with 3.3 us to spare, so it was not added.

The same change dips VBN by 152 to 171 mV, as VSNK's nine sink gates join it (review W4), and VBN is back within 10 mV of its level 1.7 to 2.2 us after START. In every case that keeps its mode VBN moves 20 mV or less between START and 1 us after CLEAR's fall. VCASN moves 280 to 320 mV at the change into LTA and up to 173 mV in the other LTA cases. In WTA, where VCASN sets the pin voltage, it moves 19 mV or less, and 32 mV or less at the change back from LTA. These figures are the start bench's at the three corners, and the per-case spans come from its records.

## Supply current during CLEAR

From the start bench at 1.8 V and tt, with every input at 2 uA, the supply current is 107.9 uA during CLEAR against 83.4 uA settled in WTA, and 54.2 uA against 76.1 uA in LTA, where every M1P is off. At ss_cold the same figures are 102.6 against 82.4 uA and 57.5 against 76.2 uA, and at ff_hot 109.4 against 84.1 uA and 52.1 against 75.8 uA. The bias rows hold CLEAR low.

## The ceiling case at 1.4 V

The stretch row low_supply_1v4 (function bench at 1.4 V, ss, 0 C) read right before the clear phase and gave 1 error with it, in the sign-off run of commit 2dca9b8. The slot with every input at 26 uA in LTA, where only the ceiling cell may win, read MULTI in place of NONE. A rerun of that point with the internal nodes saved (`signoff sim signoff/wta.toml function --corner ss_cold --at temp=0 --at vdd=1.4` on a scratch copy of the deck) shows the cause:

- At CLEAR's fall every pin has followed its z to VSS, so the array's sinks start in triode and the input cells' z rise first, to about 0.84 V within 2 us. They set x, and y settles at 0.35 V, only 0.16 V over x.
- The ceiling cell's own sink is at full current from the start, so its z climbs on the small excess of M1P's current over 25 uA and crosses VTH 4.9 us after CLEAR's fall.
- The bench's SETTLE of 252 cycles latches the word about 0.1 us before that, with no bit high.

At 1.4 V M1P is at the end of its headroom in this case, so the climb has almost no current behind it. The same slot at 1.5 V, ss_cold, reads right. We did not change the circuit for a point under the operating range. The row stands in `signoff/pending`.
