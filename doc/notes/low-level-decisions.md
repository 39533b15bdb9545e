# Decisions at low levels

A 1% lead changing hands at 2 uA left the old winner's comparator high for 28 to 32 us, and the floor cell handing over to a 1% lead at 2 uA left the other seven high for 12 to 18 us. Both are beyond the largest SETTLE at 50 MHz (20.5 us), so the macro latched MULTI, or worse the previous winner, as a clean result. We cut both to under 6 us by taking capacitance off z, shortening M1 and moving VTH nearer the winner's z. The handover bench now holds both cases and a third, a 1% lead at 10 uA stepping down to a 1% lead on another cell at 2 uA, which is the slowest of them. The project row handover_low_level holds the worst at 10 us.

## What sets the time

Two cells with a 1% lead between them move apart in their differential mode, with y fixed and time constant tau = R_z C, where C is everything on z that y does not follow (CZ, Cc through Rc, and the junctions and gates on z). The lead sets the final separation S = dI R_z. The winner's z is held at its own level by the loop, and VTH sits a gap G under it.

- Swap. The new winner starts S under the old one and must pass it, and then the old one must fall under VTH. To first order this takes tau ln(2S / (S - G)).
- Floor hand-over. All eight inputs rise together from the floor cell's state, the common mode settles in about 2 us, and the seven others must then fall from near the leader's level to under VTH, on the same tau. This takes about tau ln(S / (S - G)) after the common mode has settled. A gap that is too shallow slows it from the other side, because eight cells in a near-tie sit 70 to 110 mV under a lone winner, and no bit is high until the leader pulls clear of them.

On the old design the fit of the swap's differential z gave these values (development runs of the handover sequence on the extracted core, every corner):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau at 2 uA | 15.8 us | 13.9 us | 16.6 us |
| S at a 1% lead, 2 uA | 165 mV | 131 mV | 194 mV |
| G at 2 uA | 118 mV | 106 mV | 133 mV |
| tau ln(2S / (S - G)) | 30.8 us | 32.4 us | 30.7 us |
| swap, measured | 28.5 us | 32.0 us | 28.1 us |
| floor hand-over, measured | 13.3 us | 18.1 us | 12.3 us |

G/S was 0.7 to 0.8, so the old winner crept in towards a final level only 25 to 61 mV under VTH.

With R_z free, the swap time is (G C / dI) u ln(2u / (u - 1)) with u = S/G. That function is flat near its minimum of 2.7 at u = 1.6, so the time is set by the product G C. A 10 us swap at dI = 20 nA needs G C under about 70 mV pF. More R_z only lengthens tau. Less R_z helps only while u stays above 1.6, and it costs separation at 10 uA, where core_separation had 204 mV against its 150 mV at ss_cold.

The limits on each term are these:
- CZ holds z against the supply square, whose edges reach z through MP2's drain junction and overlap. Rc isolates Cc at 20 MHz, so Cc does not help there.
- Cc sets the loop's unity-gain frequency (G1/Cc), while y still carries the nine M1 gates, so a smaller Cc costs phase.
- G must hold the replica and comparator offsets (about 3 mV sigma with the narrower replica, from the kit's mismatch constants), the supply square's kick of z against VTH, and the floor hand-over.

The model, with its tt parameters scaled by hand to each attempt's sizes (c_z, c_c, r_c, vth, r_z, beta_m1), was run on the same low-level cases for each attempt (development runs of the model in Icarus). It ranked the attempts as the transistors did and read 10 to 25% fast, most where the old winner creeps in under VTH (the model's swap window held 20 us and its floor case 24 us).

| Attempt (table below) | Model at tt, floor hand-over and swap | Transistors at tt |
|---|---|---|
| 0 | 12.6 us, swap not settled in 20 us | 13.3, 28.5 us |
| 1 | 5.5, 12.0 us | 6.4, 13.9 us |
| 2 | 3.3, 9.7 us | 3.3, 11.7 us |
| 4, Rc 400 kohm | 2.0, 6.6 us | 3.4, 7.7 us |
| 7 | 1.9, 5.9 us | 2.1, 6.8 us |

## Attempts

Each attempt was run as a development deck of the handover sequence (a 25% lead at 2 uA, every input removed, the floor to a 1% lead at 2 uA held 40 us, then the 1% swap) on the extracted core of the previous drawing, with the attempt's device sizes edited in its netlist. The replica stack and the other blocks came from their schematics. The loop figures are from `signoff sim signoff/wta.toml loop` on the edited schematic cell, and the supply figure is the psr bench's stimulus with z and VTH recorded. Times are floor hand-over and swap, at tt, ss_cold and ff_hot.

| Attempt | Change | tau at 2 uA | Floor hand-over | Swap | Other rows moved |
|---|---|---|---|---|---|
| 0 | none | 15.8, 13.9, 16.6 us | 13.3, 18.1, 12.3 us | 28.5, 32.0, 28.1 us | |
| 1 | capacitance only: CZ removed, Cc 0.5 pF | 7.8, 7.1, 8.2 us | 6.4, 8.6, 6.1 us | 13.9, 15.2, 14.1 us | G/S still 0.7 to 0.8 |
| 2 | VTH only: replica M37 at W 2.5 um | 16.3, 14.5, 17.3 us | 3.3, 3.5, 6.2 us | 11.7, 11.0, 12.0 us | |
| 3 | attempts 1 and 2 together | 7.0, 6.9, 7.6 us | 2.3, 1.8, 3.1 us | 6.0, 5.5, 6.4 us | supply square leaves the winner only 20.4 mV over VTH at ss_cold (92 mV peak to peak on z against VTH) |
| 4 | attempt 3 with CZ at 0.25 pF | 9.7, 8.7, 10.2 us | 2.0, 2.1, 4.0 us | 7.7, 7.1, 8.0 us | the supply square leaves the winner 48.1 mV over VTH at ss_cold (37 mV peak to peak), 47.1 mV with Rc at 400 kohm; loop margin at 10 uA 74.6, 82.9, 64.8 deg with Rc at 250 kohm, 76.1, 74.9, 76.4 deg with Rc at 400 kohm |
| 5 | attempt 4 with Cc at 0.35 pF and Rc at 550 kohm | 8.7, 7.8, 9.1 us | 3.2, 2.3, 3.5 us | 6.8, 6.3, 7.1 us | loop margin with the losers 1% below falls to 33.3 deg at ss_cold |
| 6 | attempt 4 (Rc 400 kohm) with M1 at W/L 9.8/5 | 7.6, 6.8, 8.2 us | 3.8, 2.4, 4.3 us | 5.7, 5.3, 6.1 us | G at 2 uA falls to 39.4 mV at ss_cold; offset 1.07% (40 samples); core separation 209, 168, 233 mV |
| 7 | attempt 6 with M37 at W 3 um | 7.6, 6.8, 8.2 us | 2.1, 2.2, 3.0 us | 6.8, 6.7, 6.9 us | G at 2 uA 56, 49, 62 mV |
| 8 | attempt 7 with M37 back at W 2.5 um, on the redrawn core | as attempt 7 | 3.7, 2.3, 4.1 us | 5.5, 5.0, 5.8 us | see below |

Attempt 3 was the fastest but left the supply square too little room. Attempt 5 gave up too much loop margin. Attempt 7 trades some of core_separation's margin for a tau near 7 us at every corner, and its wider replica put G at 2 uA back near 50 mV at ss_cold. The core was redrawn for it.

The redrawn core then ran the handover bench, which by now also held a third 1% case at 2 uA: a 1% lead at 10 uA stepping down to a 1% lead on another cell at 2 uA (down_1pct). Our own 20 model vectors in sequence had shown it as the slowest 1% case. It starts from the 10 uA separation, about 210 mV, so it takes longer than the swap at one level. With attempt 7 it took 8.75, 8.45 and 8.68 us at tt, ss_cold and ff_hot (`signoff run signoff/wta.toml`, extracted), but 10.23 us at the crossing ff_hot_rc_high (ff, 1.98 V, 85 C, resistors and capacitors high), where tau and G are both largest (`signoff sim benches/crossings.toml handover`, extracted). On the redrawn core's netlist with only the replica edited, M37 at 2.5 um gave 7.66, 7.18 and 7.67 us at the corners and 9.03 us at that crossing, with CZ at 0.2 pF instead 9.77 us, and with both 8.62 us. The supply square then leaves the winner 44.7 mV or more over VTH at the corners and at ss_hot_low, ff_hot_rc_high and ff_cold_low (psr stimulus, the same development decks). We keep attempt 8, which changes only the replica stack and needs no new drawing. The floor hand-over grows to 4.6 us at the worst crossing, which is still far inside the row.

The project's own 20 input vectors (the model bench's, 2 to 20 uA, leads of 1 to 25%) were then run back to back on attempt 8 with the extracted core, outside the benches. With 6 us a decision they gave 1, 1 and 1 wrong words at tt, ss_cold and ff_hot, where the design before these changes gave 7, 7 and 5. The one miss is the step from 10 uA down to a 1% lead on another cell at 2 uA, which still reads the previous winner alone at 6 us; it is the case of down_1pct and settles within the 10 us of handover_low_level. With 10 us a decision they gave 0, 0 and 0, where the design before gave 2, 3 and 2. The 30 outside vectors that first showed the failure are not in the project and were not rerun.

The depth of VTH was chosen from both cases with attempt 4's capacitances and Rc at 400 kohm, the replica M37 at W = 1.5 to 5 um (L = 1 um, 1 uA):

| M37 width | G at 2 uA | Floor hand-over | Swap |
|---|---|---|---|
| 1.5 um | 29, 18, 37 mV | 8.2, 8.7, 7.6 us | 10.2, 10.3, 9.9 us |
| 2 um | 45, 36, 53 mV | 5.2, 4.9, 5.3 us | 7.5, 6.9, 7.8 us |
| 2.5 um | 57, 49, 64 mV | 3.4, 2.3, 4.0 us | 7.7, 7.1, 8.0 us |
| 3.5 um | 74, 65, 82 mV | 2.0, 2.1, 1.9 us | 9.8, 9.4, 10.1 us |
| 5 um | 89, 78, 101 mV | 1.8, 2.9, 1.7 us | 12.0, 11.8, 12.4 us |

The swap grows with G, and the floor hand-over grows once G falls under the near-tie depth, so the worse of the two is lowest between 2 and 2.5 um. We take the deeper end, for its margin against the offsets and the supply square. With the shorter M1 the winner's z sits about 10 mV lower at 2 uA, and 3 um brings the gap back.

## The design

| Device | Was | Now | Reason |
|---|---|---|---|
| CZ | 16 x 16 um MIM, 0.5 pF | 11.3 x 11.3 um, 0.25 pF | the least that keeps the supply square's kick of z against VTH under half of G |
| Cc | 22 x 22 um MIM, 1 pF | 15.6 x 15.6 um, 0.5 pF | the least that keeps the loop margin with the losers 1% below |
| Rc | 250 um, about 250 kohm | 400 um, about 400 kohm | puts the Miller zero back under the higher crossover |
| M1 | W/L 7/7 | W/L 9.8/5 | R_z about 20% lower, same 49 um2 gate for matching |
| M37 (VTH replica) | W/L 10/1 | W/L 2.5/1 | G of 39 to 53 mV at 2 uA, the least that holds the floor hand-over and the supply square |

The comparator, y_boost, the bias tree and the mirrors are unchanged. The figures of the final design come from the sign-off run named in the README.
