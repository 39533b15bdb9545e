# y_boost and mode buffer layout

y_boost and the mode buffer are drawn by layout/y_boost.tcl and layout/mode_buffer.tcl from the kit's device generators, in the same style as the core. Both sit to the left of the core. Each block has a VSS bar along its bottom and a VDD bar along its top, both met1 and met2, 3 um high, full width and joined by a via1 array. The n-channel devices sit on the VSS bar in p-tap rings, the p-channel devices hang from the VDD bar in one n-well with its n-tap ring, and a band of horizontal met1 tracks runs between the two rows. Terminals reach their tracks on vertical met2 lines, so a line crosses every other track without a contact. Nothing is drawn on met3 to met5. The schematics were not changed, because both blocks matched their sheets in LVS as drawn.

| Block | Size | Area | Devices in LVS |
|---|---|---|---|
| y_boost | 59.2 x 32.6 um | 1,930 um2 | 11 (43 drawn, 6 of them dummies) |
| mode_buffer | 10.4 x 25.4 um | 264 um2 | 6 |

## y_boost

The n-channel row holds, from the left, MSENSE, the MREF row, MSWR and MSWB. The p-channel row holds the MLOAD row, the MDIODE row and MCLR.

- MSENSE copies the cell's MCG (2/2). It is generated with the cell tile's own MCG call (gate contacts on top, p-tap guard ring with vias along its bottom) with `nf 8`, so its eight fingers are the cell's finger. Odd contact columns are drains (sense) and even ones sources (X), and each rises to its track.
- MLOAD and MCOPY are 17 units of 2/0.5 between two dummies, with MLOAD in the middle and eight MCOPY units on each side. MLOAD is a single finger whose drain is a different net from the MCOPY drains, so a shared-diffusion row would have had to put it at one end. Every unit therefore has its own diffusion at one pitch (1.6 um), and every unit sees the same neighbour on each side. The gate pads join on a met1 strip under the row (sense), and the MCOPY drains drop to a met1 strap under that (drive).
- MDIODE, MOUT and MOUTB are five units of 2/1 between two dummies, in the order MOUTB MDIODE MOUTB MOUT MOUTB. The three MOUTB units have their centroid in the middle of the row, and MDIODE and MOUT sit symmetric about it. MOUTB is drawn as three 2/1 units and LVS merges them into the sheet's 6/1. The extracted netlist keeps three 2/1 devices, which are in the same model bin as MOUT.
- MREF and MREFB are four units of 2/4 between two dummies, in the order MREFB MREF MREFB MREFB. Four units have no common centroid, and the reference ratio sets only the threshold, which the row below holds.
- Every dummy has its gate, source and drain on the row's supply (VDD or VSS), so LVS drops it, and none appears in the schematic.
- MSWR, MSWB and MCLR stand alone. MSWR and MSWB carry their drains under the device on met1 to a met2 line, because two met2 lines on contact columns 0.44 um apart break met2 spacing.

## Mode buffer

The three inverters stand in three columns, MP1 over MN1 (MODE to WTAH), MP2 over MN2 (WTAH to LTAH) and MP3 over MN3 (CLEAR to CLRL). In each column the gate line and the drain line run straight up on met2 from the n-channel device to the p-channel device and take a via on their own track. Sources run on met1 into their bars.

## Ports

Every coordinate is in the block's own um, with the origin at its lower-left corner. A stub is a met2 rectangle 0.89 um long and 0.5 um high that touches the edge, with the port's label on it. VDD and VSS are labelled on met2 at both ends of their bars.

y_boost:

| Port | Layer | Edge | x | y |
|---|---|---|---|---|
| X | met2 stub | right | 58.31 to 59.2 | 9.65 to 10.15 |
| VMCG | met2 stub | right | 58.31 to 59.2 | 12.25 to 12.75 |
| VBN | met2 stub | right | 58.31 to 59.2 | 14.85 to 15.35 |
| WTAH | met2 stub | right | 58.31 to 59.2 | 17.45 to 17.95 |
| Y | met2 stub | right | 58.31 to 59.2 | 20.05 to 20.55 |
| CLRL | met2 stub | right | 58.31 to 59.2 | 22.65 to 23.15 |
| VSS | met1 and met2 bar | bottom | 0 to 59.2 | 0 to 3 |
| VDD | met1 and met2 bar | top | 0 to 59.2 | 29.6 to 32.6 |

mode_buffer:

| Port | Layer | Edge | x | y |
|---|---|---|---|---|
| MODE | met2 stub | left | 0 to 0.89 | 11.15 to 11.65 |
| CLEAR | met2 stub | left | 0 to 0.89 | 13.95 to 14.45 |
| WTAH | met2 stub | right | 9.51 to 10.4 | 9.75 to 10.25 |
| LTAH | met2 stub | right | 9.51 to 10.4 | 12.55 to 13.05 |
| CLRL | met2 stub | right | 9.51 to 10.4 | 15.35 to 15.85 |
| VSS | met1 and met2 bar | bottom | 0 to 10.4 | 0 to 3 |
| VDD | met1 and met2 bar | top | 0 to 10.4 | 22.4 to 25.4 |

Stubs on one edge are 2.6 um (y_boost) and 2.8 um (mode buffer) apart centre to centre. Each n-well comes to 0.22 um of the block's left and right edges (y_boost at y = 23.32 to 30.39 um, mode buffer at y = 16.22 to 22.78 um), so a neighbour's n-well must either keep the well spacing or be on VDD.

## Rows

Each block has a configuration of kind analog (signoff/y_boost.toml and signoff/mode_buffer.toml) with the core's three corners and one row, simulated on the block's extracted netlist (capacitance only).

boost_threshold. The bench (benches/boost.sp) sweeps x from 0.1 to 0.8 V with y held at 0.8 V, its level in the winner-take-all array, CLRL high and VMCG and VBN from the schematics of the bias tree and replica stack. One MCG (2/2) and one MICG (0.42/8) of the cell stand beside the block at the same x and y, and the x at which the MCG carries exactly the MICG's current is the level that VMCG sets. The full boost is the current into y 400 mV above that level, and the figure is how far x must rise above the level before the current into y reaches half of the full boost. The limits are 40 mV and 115 mV.

- The upper limit comes from the hand-overs that the boost exists for. The smallest rise of x in a WTA hand-over that needs the boost is the step down to a 25% lead at 2 uA (level_down), 115 mV at ss_cold, 124 mV at tt and 136 mV at ff_hot. A threshold above 115 mV would leave the boost under half strength through that case at ss_cold.
- The lower limit keeps the boost out of the loop. The loop rows are taken at the operating point, where x sits at the level itself, and a 1% lead at 2 uA lifts x by only 15 to 16 mV. The onset (10 nA into y) sits 17 to 28 mV under the half point, so a half point at 40 mV or more keeps the boost off through those decisions and through the threshold's own mismatch, which we estimate at about 4 mV sigma from MLOAD against MCOPY.
- The x rises above are from development runs of the hand-over bench with x saved (`signoff sim` of a scratch copy of signoff/wta.toml and of its deck, extracted core and the other blocks from their schematics, at tt, ss_cold and ff_hot).

The bench repeats the sweep in LTA, where only MOUT drives y, and prints that figure without a limit.

mode_buffer_settle. The bench (benches/mode_buffer.sp) raises and lowers MODE and CLEAR once each with 1 ns edges, first with a high level of 1.6 V and then of 1.95 V, the ends of the VCCD range. The row runs it at 1.5 V and 1.98 V at each corner. The figure is the worst time from an input's midpoint until every output that it moves is within 10 mV of its rail and stays there, and an output that ends a window more than 10 mV from its rail fails the measure. The loads come from the charge that ideal drivers gave the drawn core (extracted), the bias tree and y_boost (schematics) at tt and 1.8 V, switching complementary: 0.77 pF on LTAH, 0.90 pF on WTAH and 10 fF on CLRL. The bench loads 1.0 pF, 1.2 pF and 0.1 pF, about a third more for the wiring between the blocks and more for CLRL, whose route to y_boost is not drawn yet.

- The 10 mV margin keeps every off switch within 10 mV of full off. At 85 C subthreshold leakage rises about e-fold per 40 mV of gate drive, so 10 mV adds at most about 30% to the leakage of MPD and the other switches that stay off.
- The 100 ns limit comes from the clear phase. A mode change happens at CLEAR's rise and must be complete within the first sixth of the 0.6 us clear phase, so that the rest of it clears every z under the new mode's switches (y is within 0.12 V of VDD 0.3 us after CLEAR rises, design note on the clear phase). At CLEAR's fall CLRL's rise releases y, and the same limit bounds that lag at five clock cycles at 50 MHz.

## Figures

`signoff run signoff/y_boost.toml` and `signoff run signoff/mode_buffer.toml` at commit b29f2eb, both SIGNOFF PASS, with zero DRC errors in Magic's full rules and the kit's KLayout deck and an LVS match. Every figure is simulated on the extracted layout.

| boost bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| boost_threshold (half of full boost), limit 40 to 115 mV | 87.5 mV | 68.6 mV | 105.8 mV |
| level that VMCG sets | 0.269 V | 0.273 V | 0.255 V |
| full boost into y at 0.8 V | 4.44 uA | 1.20 uA | 4.58 uA |
| onset (10 nA into y) | 64.1 mV | 52.0 mV | 78.0 mV |
| current into y at the level | 3.4 pA | 1.9 pA | 4.7 pA |
| LTA: threshold, full boost | 80.5 mV, 0.280 uA | 64.3 mV, 0.265 uA | 99.5 mV, 0.289 uA |

The full boost at ss_cold is the smallest, because MSWB's gate drive runs out above y = 0.7 V at 1.5 V and -20 C, as its sheet notes. The levels agree with the steady x of the hand-over runs (0.268 to 0.273 V at tt and ss_cold). In LTA the one MOUT finger gives 0.26 to 0.29 uA, the small share that the sheet intends.

| mode buffer bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| mode_buffer_settle at 1.5 V, limit 100 ns | 71.8 ns | 86.6 ns | 60.6 ns |
| mode_buffer_settle at 1.98 V | 37.2 ns | 38.0 ns | 36.3 ns |
| slowest midpoint delay at 1.5 V (LTAH falling) | 32.4 ns | 43.0 ns | 25.0 ns |
| CLRL within 10 mV at 1.5 V | 6.8 ns | 8.2 ns | 5.8 ns |
| worst distance from the rail at a window's end, either supply | 0.25 uV | 0.08 uV | 56 uV |

The slowest output is WTAH rising through MP1, whose L = 0.5 um keeps it weak against a 1.6 V MODE at 1.98 V, and LTAH falling after it. The largest residue (56 uV at ff_hot and 1.98 V) is LTAH low, where MN2 (2/0.15) holds it against the leakage of MP2 (4/0.15) at 85 C.

## Problems met while drawing

- The first mode buffer had 24 met2.5 errors. Its drain lines were 0.3 um wide, narrower than the via1 of the track vias needs. The lines were widened to 0.38 um.
- With CLEAR high at 1.95 V, MN3 takes CLRL through half the supply before CLEAR reaches its own midpoint, so the first delay measure found no crossing in its window and failed. The measure now looks for the crossing from the start of the input's edge, and a negative delay is allowed.

## Not run

The blocks were not placed with the core, and the macro's benches still simulate y_boost and the mode buffer from their schematics. Mismatch was not simulated. The hand-over runs that set the boost limits used the schematic y_boost.
