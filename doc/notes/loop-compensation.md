# Plain Cc left too little phase margin

With Cc alone from y to each z, the winner's loop had 40 to 48 degrees at 10 uA (development runs of the cell array, schematic). The losers at 9 uA sit with z near 0.15 to 0.2 V and M1 just out of saturation, so their Cc are Miller-multiplied onto y. Reaching 60 degrees that way needed IbCG of 5 nA or less, and still left 46 degrees at 2 uA.

Fix: a res_high_po of about 250 kohm (W=0.35, L=250) in series with each Cc puts a left-half-plane zero near crossover. With IbCG later raised to 60 nA, the loop bench gives 84 degrees or more at 10 uA on every corner in the full sign-off run of 2026-12-24 (schematic).

The resistor then let supply edges onto z. MP2's drain junction and Cgd couple about 90 fF from VDD into z, and behind the resistor z had only about 30 fF to ground at high frequency, so a 100 mV square moved z by up to 130 mV at ss_cold. Fix: CZ, 0.5 pF of MIM from each z to VSS, which brings the movement to 5 to 9 mV and the gain margin from about 10 to 19 dB (development runs, schematic). CZ later went to 0.25 pF, Cc to 0.5 pF and Rc to about 400 kohm for faster decisions at low levels (design note on decisions at low levels).

# The margin relied on the losers

The loop bench first ran the winner at 10 uA with the others at 9 and 9.9 uA only. With the others at 2 uA the margin was 28.3, 24.0 and 36.1 deg at tt, ss_cold and ff_hot (`signoff sim signoff/wta.toml loop`, schematic cells with the bias blocks extracted), against 79.7, 83.4 and 79.3 deg with the others at 9 uA. Broken at the same gate inside the extracted macro it was 35.9, 30.6 and 43.4 deg, and a 5% step of the winner's input overshot on y by 38 to 49%. After the clear phase, with one input at 10 or 20 uA and the rest at 2 uA, the winner's comparator rose, fell and rose again, up to four extra edges within 0.4 us (development decks on the extracted macro). The bench now runs the others at 9.9, 9, 5 and 2 uA, and loop.phase_margin_deg is the worst of the four.

Cause. With the others at 9 uA the losers' M1 sit near saturation, and each loser's Cc, behind its Rc, is driven by that loser's own gain from y. Near crossover this puts a large and mostly real load on y. With the others at 2 uA the losers' z sit at about 23 mV with M1 deep in triode, and their Cc with Rc become plain series RC loads. We split the loop at tt into its stages (development AC runs of the loop bench's macro): the follower gives 0.75 with under 2 deg of lag up to 5 MHz, and M1 of the winner is the same in both cases, but x to y was 2.3 times larger at 1 to 2 MHz with the others at 2 uA and lagged 50 to 75 deg from 2 to 4 MHz, against 28 to 41 deg with the others at 9 uA. The unity-gain frequency rose from 2.15 to 3.56 MHz against the same second pole.

## Attempts

Each was run on the loop bench's macro at the three corners (development runs, schematic cells). The figures are the worst margin at 10 uA over the others at 9.9, 9, 5 and 2 uA, then the loser-take-all loop at 10 uA and with the winner's input at zero.

| Change | WTA at 10 uA, worst | LTA at 10 uA | LTA, winner at zero | Cost |
|---|---|---|---|---|
| none | 23.4 deg | 69.4 deg | 29.6 deg | |
| Rc 200 kohm | 52.7 deg | 54.6 deg | 23.4 deg | |
| IbCG halved (MICG at L = 16) | 32.6 deg | 65.6 deg | 34.5 deg | the replica and y_boost follow IbCG and would be resized |
| Rc 200 kohm, IbCG halved | 55.0 deg | 56.5 deg | 30.1 deg | as above |
| 0.5 pF from y to VSS in every cell | 22.3 deg | 64.6 deg | 25.6 deg | |
| 10 pF in series with 20 kohm from y to VSS | 51.3 deg | 64.0 deg | 28.7 deg | 10 pF of MIM |
| MG1N and MG1P at W = 5 um | 19.5 deg | 69.4 deg | 29.8 deg | |
| Rc 175 kohm, Cc 0.6 pF, CZ 0.15 pF | 65.0 deg | 58.3 deg | 27.6 deg | the change into LTA in the hand-over bench took 5.46 us at ff_hot against handover_time's 5 us, since Cc's charge slows y |
| Rc 175 kohm, CZ 0.05 pF | 64.2 deg | 58.0 deg | 26.2 deg | the supply square left the winner 6.2 mV over VTH at tt, against 32.9 mV |
| 0.5 pF from y to x | 57.0 deg | 100.6 deg | 45.7 deg | |
| 1 pF from y to x | 74.1 deg | 94.6 deg | 60.7 deg | |
| 1.3 pF from y to x | 77.3 deg | 89.2 deg | 68.9 deg | 60 deg at 20 uA over 18 uA at ss_cold |

The hand-over and supply figures of the Rc rows come from the hand-over and psr benches on the extracted macro with the attempt's values edited into its netlist (development runs). Cc can not grow, because the change into LTA already leaves handover_time 0.5 us, and CZ can not shrink, because it holds z against the supply square. Rc alone moves margin from one case to another. A capacitor from y to ground only slows y further.

## The fix

CXY, a 0.11 pF MIM in every cell from y (bottom plate) to x, so 1 pF across the common-gate stage MCG. MCG drives y with G1 times x, and CXY adds a path from x to y in the same sense, so the pair has a zero at G1/CXY, near 2 MHz. Above it y follows x through CXY in place of integrating MCG's current, and the loop's phase near crossover is set by the winner's M1 stage alone, whatever the losers do. The loop crosses at 4 to 5 MHz, where the follower, the M1 gates behind MG1N and z's own pole are still far off. Cc, Rc and CZ are unchanged. In the drawn cell CXY sits between CZ and Cc, its bottom plate joined to Cc's on met4 and its top plate dropped to the x bus.

On the schematic the worst margin at 10 uA is 80.7, 77.1 and 84.2 deg at tt, ss_cold and ff_hot, with the others at 2 uA setting it at every corner (`signoff sim signoff/wta.toml loop`, development run; the sign-off figures are in the README). At the twelve crossings of 1.5 and 1.98 V with -20 and 85 C in tt, ss and ff it is 77.1 deg or more (design note on the crossing runs). Broken inside the extracted macro it is 82.2, 75.6 and 85.7 deg with the others at 2 uA, and 80.5, 60.4 and 83.8 deg with the winner at 20 uA over 2 uA, where the old design had 31.9, 25.0 and 39.2 deg (development decks). A 5% step of the winner's input now overshoots on y by 8 to 9% at 10 uA.

The loser-take-all loop gains the same zero. With the winner's input at zero it now has 65.7, 76.5 and 58.0 deg on the schematic, so lta_loop_zero_input, which the attempts in the design note on loser-take-all at low levels had left at 28 to 41 deg, is met.

What CXY leaves. After the clear phase, the winner's comparator at ss_cold with 10 uA over 2 uA, and at tt and ss_cold with 20 uA over 2 uA, still falls once for 50 to 100 ns after its first rise, where the old design gave two to four extra edges. This is no longer ringing of the loop. y comes down from VDD at the tails' current after CLEAR and passes its level by about 0.1 V before x rises, so the winner's z overshoots by about 0.1 V and falls back about 20 mV under VTH once before it settles (ss_cold, 10 uA over 2 uA; development decks on the extracted macro). It ends within 0.3 us of the first rise, well inside any SETTLE that the datasheet gives.

The planted fault with every Cc on VDD is no longer caught by the loop bench. With CXY the loop keeps 76 deg or more with the others at 9 uA and a closed-loop step of 2% overshoots y by 9 to 14% with the others at 9.9, 9 and 2 uA (development runs at tt, schematic), so that slip does not spoil the loop any more. In the cases where the phase of the broken loop leads its DC value, the bench had read margins of 430 deg as passes; the margin measurement now fails on a phase that leads at unity gain. The fault stays in the list, as a miss in the pending list, and a new planted fault puts CXY's top plate on VSS, which the loop bench catches at every corner (22.4 to 35.9 deg).
