# Core layout

The core is drawn by layout/wta_core.tcl from the kit's device generators in two rows of 60 um tiles. The bottom row holds a dummy tile, cells 0 to 7 and the floor cell. The top row holds the eight input mirrors, each straight above its cell, so every z runs up one track at the left of its tile. The drawn core is 600 x 92.2 um (55,320 um2, `signoff run signoff/wta_core.toml --only drc,lvs`). It was 600 x 65.6 um (39,360 um2) before the loser-take-all mode: the cell row grew from 25.4 to 50.4 um to hold M1P (360 um of width at L = 1 um) in its own n-well, the mode switches, the 1 uA sink and a VDD strap, and the mirror row grew by the two mode switches of MN0's drain.

| Tile | Size | Contents |
|---|---|---|
| mirror | 60 x 41.8 um | MP1 and MP2 as eight 30/2 fingers each, drains in A B B A order, a dummy finger at each end, one n-well and ring; MN0 beside them; MSW and MSL, the two 10/0.15 switches of MN0's drain |
| cell | 60 x 50.4 um | M1 (9.8/5), M2, MCG, MTAIL, MICG, RC folded under the VSS strap, CZ (11.3 x 11.3 um) and CC (15.6 x 15.6 um) as MIM over the devices; above the buses, the n-channel switches (MG1N, MG1OFF, MPG, MPK) and MSNK in a p-tap ring, and M1P (18 fingers of 20/1 between two dummy fingers) with MG1P and MPD in one n-well under the VDD strap |
| dummy | 60 x 50.4 um | one M1 of the cell's size and one M1P well of the cell's size, every terminal on VSS or VDD, and the cell row's buses and straps |

The cell row's buses run on met1 at 0.6 um (X, Y, VMCG, VBN, VBP, VPARK, VSNK, LTAH, WTAH). The mirror row's VDD, VCASN, VSS, LTAH and WTAH run on met1 across the top row and over the two end columns, where met2 straps join the rows' VDD and VSS at both ends.

## Departures from the plan

- The finger row is split at its centre by a 1 um n-tap column. With 30 um fingers the middle of an unbroken row lies more than 15 um from the ring's contacts, which breaks Magic's latch-up rule (LU.3), and a tap butted against a shared source violates poly.6. The split sits on a VDD source at the row's centre of symmetry, so the A B B A order and the end dummies are kept.
- RC is drawn as 64 segments of 6.19 um, which span the cell tile under the VSS strap. Its Z end rises at the tile's left edge beside M1 and its ZC end to the right of MICG. Magic's extraction adds about 0.13 um for each bend. The old 40 segments of 6.25 um extracted as 250.91 um, and 64 segments of 6.25 um extract as 404.03 um, 1% over the schematic's 400 um, which LVS refuses (both `signoff extract signoff/wta.toml wta_core`). At 6.19 um RC extracts as 400.19 um, 0.05% over (`signoff run signoff/wta_core.toml`), and the extracted netlist carries that length.

## VSS strap

VSS runs along the bottom of the cell row as met1 and met2, both 10 um wide, joined by a via1 array over the whole strap. At 0.125 ohm per square for each layer (the kit's typical sheet resistance) this is 0.375 ohm per 60 um tile, or 3.75 ohm along the 600 um row. The strap is a VSS port at both ends of the core (x = 0 and x = 600 um) and must be fed from both.

Each M1 source and each tail enters the strap in its own tile. We solved the strap as a resistive line with the M1 currents at their source positions, 1.8 uA of tail in every cell and both ends held at VSS.

| Inputs | Highest M1 source | Largest difference between two input M1 | Fed from one end only |
|---|---|---|---|
| all at 10 uA | 54 uV | 33 uV | 132 uV |
| all at 20 uA | 99 uV | 60 uV | 237 uV |

The table was computed for M1 at W/L 7/7. The shorter, wider M1 moved every cell's M1 source and tail 2.8 um to the right by the same amount, and the table was not recomputed. The largest difference at 20 uA is 60 uV, which is 0.06% of offset at gm/I near 10. The high-resistance corner of the metal (0.139 ohm per square) scales these by 1.11. Fed from one end only, the strap would give 0.24 mV at 20 uA, which is why both ends are ports. Extraction is capacitance only and cannot show this drop.

## VDD strap

In the loser-take-all mode every cell's M1P sources the common current from VDD, with one gate line, y, for all nine. A drop along the VDD bus between two cells is then a difference of VSG, and so an offset between them of gm/I times the drop. VDD therefore runs along the top of the cell row as a strap like VSS: met1 and met2, each 13 um wide (y = 37.4 to 50.4 um), joined by a via1 array, a VDD port at both ends of the core. The M1P sources, the M2 drains and the MICG sources rise into it, and the mirror row's VDD meets it at every tile edge. At 0.125 ohm per square for each layer this is 0.29 ohm per 60 um tile, or 2.9 ohm along the row.

The drop was solved as a resistive line (a short script, not committed), with the common current plus 1.8 uA of tail drawn at each of the nine cells' M1P centres (45 um into each tile) and both ends held at VDD. In LTA every M1P carries the common current, the winner's input plus its 1 uA sink, whichever cell wins.

| Common current in LTA | Highest drop | Largest difference between two input cells | Fed from one end only |
|---|---|---|---|
| 11 uA (winner at 10 uA) | 45 uV | 25 uV | 129 uV |
| 21 uA (winner at 20 uA) | 80 uV | 44 uV | 230 uV |
| 25 uA (every input over the ceiling) | 94 uV | 52 uV | 271 uV |

At gm/I near 25 for M1P, 25 uV is 0.06% of offset at 10 uA and 44 uV is 0.11% at 20 uA, against the 0.8 mV (2%) that the plan's 0.6 um bus would have given. The ceiling case has no decision to spoil. The high-resistance corner of the metal scales these by 1.11. In WTA the strap carries the mirror row's currents, which enter it at each mirror's own tile edge, so MP1 and MP2 of one input see the same drop and no offset follows. Extraction is capacitance only and cannot show these drops.
