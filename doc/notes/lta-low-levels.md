# Loser-take-all at low levels, without the clear phase

Used without its logic, with CLEAR low, the macro must still hand over in LTA as fast as in WTA. The hand-over bench now holds the LTA twin of down_1pct (lta_down_1pct): the smallest input 1% under the others at 10 uA for 8 us, then another cell 1% under the others at 2 uA, with the old winner now one of them. The project row lta_step_down_low_level holds it at 10 us. A second row, lta_loop_zero_input, holds the LTA loop's phase margin at 50 deg with cell 0 winning at zero input and the others at 2 uA.

## What set the step-down time

On the design of commit 2dca9b8 the case took 16.2 us at tt on the extracted core (development run of the new hand-over bench, internal nodes saved). At the end of the 10 uA window the old winner's z stood at 1.02 V and every loser at 0.58 V, still falling. After the step every z rose, y settled within 0.2 us, and the new winner then had to climb about 0.3 V on its 20 nA lead while the old winner crept down through VTH.

The losers fell that far because of MPD, the pfet in series with M1P's drain. In LTA its gate sits at VSS, so it is a switch only while z is above its threshold, about 0.8 V with the body effect at these levels. Below that it saturates and becomes a cascode under M1P, and the output resistance at z rises by the cascode's gain. A loser 1% above the winner at 10 uA then has nothing to hold it, and it runs down until the input's cascode MN0 leaves saturation. Operating points of the loop bench's macro at ss_cold (schematic, the loop closed) put a 1% loser at 10 uA 655 mV under the winner, against 169 mV at 2 uA, where the winner and its near losers stay above that threshold.

## Attempts

Each attempt ran the hand-over bench at tt, ss_cold and ff_hot on a scratch copy of the schematic netlist (`signoff sim signoff/wta.toml handover --schematic`), with the sizes edited. Times are lta_down_1pct, and in brackets lta_swap_1pct, the LTA 1% swap at 2 uA that sets handover_low_level.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | none | 15.7 us (9.33 us) | | |
| 1 | MND, an nfet_01v8 of 4/0.25 from M1P's drain to z, gate on LTAH | 6.55 us (5.72 us) | 14.6 us (8.72 us) | 7.55 us (5.66 us) |
| 2 | MND as nfet_01v8_lvt, 5/0.25 | 7.06 us (5.69 us) | 10.46 us (7.34 us) | 7.60 us (5.67 us) |
| 3 | attempt 2 with M1P at W = 180 um | | 10.37 us (7.24 us) | |
| 4 | attempt 2 with M1P at L = 0.5 um | failed | 8.47 us (5.41 us) | failed |

- Attempt 1 stops the deep fall at tt and ff_hot. At ss_cold, with VDD at 1.5 V, the nfet's gate drive VDD - z falls to its threshold near z = 0.65 V, so the losers still fell to 0.64 V and the case took 14.6 us.
- Attempt 2 gives MND the low threshold it needs at 1.5 V. The losers at 10 uA settle at 0.74 V at ss_cold, 0.23 V under the winner. What remains at ss_cold is the swap itself: the old winner is held at the winner's level by the loop until the new winner climbs past it on 20 nA, and only then falls through VTH.
- Attempt 3 takes M1P's drain junction and half its gate off z and y, and gains 0.1 us.
- Attempt 4 lowers R_z and gains 2 us at ss_cold, but M1P's parked current at VPARK roughly doubles. At ff_hot the change into LTA then ended its window with eight bits high, and at tt the ceiling cell's hand-over to a 1% smallest input ended with no bit high. It would need a new parking replica and a redrawn M1P.

Attempt 2 was drawn (MND in the LTA row's p-tap ring of each cell tile, beside MPK, the ring widened into the free space before the M1P well) and passed DRC and LVS. On the extracted core it gave 11.0 us at ss_cold (development run of the hand-over bench), and lta_swap_1pct at ss_cold fell from 8.96 to 7.6 us.

We then ran the short benches at the seven crossings of the ranges on that revision (770acd1), and it failed there. At ff, 1.5 V, -20 C with low resistors and capacitors, the LTA 1% case at 10 uA read no bit high for every cell, with the winner's z 1.4 mV under VTH and the top loser 38 mV under it, where the design without MND keeps 69 mV of margin at the same crossing (`signoff sim benches/crossings.toml resolve --corner ff_cold_low`, extracted). The cascode that made the losers fall deep also gave the 1% separation at 10 uA its size. Without it the separation is set by M1P's own output resistance, which is lowest at the fast, cold corner, and the near losers' followers then share the tails with the winner and pull its z under VTH.

So we took MND out again. A loser clamp that stops the fall 0.2 to 0.3 V under the winner, rather than removing the cascode, would keep both the separation and most of the speed, but its gate needs a bias line of its own, switched by the mode, across the drawn core, and it was not built. lta_step_down_low_level stands in `signoff/pending` with the figures of the design as it is, from the sign-off run named in the README.

Review W5 asked for y - x in the ceiling case at ss_cold before any change to M1P. With every input at 26 uA it is 0.205 V on the design as it is, 0.170 V with W halved and 0.266 V with L halved (development operating points of the loop bench's macro, schematic).

## The loop with the winner at zero input

With the winner's input at zero its M1P carries the 1 uA sink alone, while the winner drives x by itself, so the loop has its highest gain and its lowest second pole at once. The loop bench gives 33, 39 and 28 deg at tt, ss_cold and ff_hot (schematic) against 76, 84 and 67 deg at 10 uA. The second pole sits near 50 to 90 kHz against a crossover near 330 kHz. Every lever we tried was run on the loop bench at the three corners with attempt 1's MND in place, which moves the margin at zero input by under 1.2 deg (33.2, 39.4 and 28.3 deg without it):

| Change | tt | ss_cold | ff_hot | Cost |
|---|---|---|---|---|
| none | 32.0 deg | 39.4 deg | 28.0 deg | |
| matched sink at 2 uA | 41.8 deg | 51.7 deg | 37.5 deg | see below |
| M1P at W = 180 um | 41.0 deg | 49.6 deg | 36.0 deg | offset sigma about 1.4 times |
| M1P at L = 0.5 um | 44.8 deg | 51.7 deg | 39.1 deg | mode change, as attempt 4 above |
| W = 180 um and a 2 uA sink | 52.7 deg | 63.4 deg | 46.9 deg | 1% separation at 2 uA, ss_cold, 87 mV |
| W = 180 um and a 3 uA sink | 58.9 deg | 70.0 deg | 52.9 deg | 1% separation at 2 uA, ss_cold, 58 mV |
| W = 180 um, IbCG an eighth in LTA | 45.2 deg | 53.4 deg | 40.1 deg | |
| the same with a 1.5 uA sink | 52.1 deg | 61.0 deg | 46.6 deg | |
| W = 180 um and Rc at 500 kohm | 45.2 deg | 54.2 deg | 39.7 deg | WTA margin at 10 uA 69 to 72 deg |
| W = 180 um, 2 uA sink, Rc at 550 kohm | 59.0 deg | 67.6 deg | 53.0 deg | WTA margin 63 to 68 deg, and the 2 uA sink's separation |
| Rc at 800 kohm | 40.2 deg | 44.9 deg | 36.5 deg | LTA margin at 20 uA 43 deg at ss_cold |

A larger sink raises the winner's gm at zero input, but it is added to every input. At 2 uA with a 1% lead the common current then grows from 3 to 4 or 5 uA while the lead stays 20 nA, so the separation falls from 169 mV to 87 or 58 mV and the winner stands only 28 or 10 mV over VTH at ss_cold (development operating points, schematic). That gives up the 1% decision at the bottom of the range for the exact match, and we did not take it. Less gate on y and a lower IbCG each gain 5 to 9 deg, and Rc trades the WTA loop's margin for it. No change short of the larger sink reached 50 deg at ff_hot, and none of these was kept. The row was met later by CXY, a capacitor from y to x in every cell that puts a zero near 2 MHz into both modes' loops (design note on loop compensation), with 65.7, 76.5 and 58.0 deg at tt, ss_cold and ff_hot on the schematic. The function bench's slot with input 5 at zero reads the right word at every corner.
