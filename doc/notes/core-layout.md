# Core layout

The core is drawn by layout/wta_core.tcl from the kit's device generators in two rows of 60 um tiles. The bottom row holds a dummy tile, cells 0 to 7 and the floor cell. The top row holds the eight input mirrors, each straight above its cell, so every z runs up one met2 track at the left of its tile. The drawn core is 600 x 65.6 um (39,360 um2, `signoff run signoff/wta_core.toml`), larger than the 30,000 um2 of the plan, because the mirror row keeps 30 um fingers. The cell row is 25.4 um high. Its height is set by the six buses over the device row, not by the MIM capacitors, so the smaller capacitors left it unchanged.

| Tile | Size | Contents |
|---|---|---|
| mirror | 60 x 40.2 um | MP1 and MP2 as eight 30/2 fingers each, drains in A B B A order, a dummy finger at each end, one n-well and ring; MN0 beside them |
| cell | 60 x 25.4 um | M1 (9.8/5), M2, MCG, MTAIL, MICG, RC folded under the VSS strap, CZ (11.3 x 11.3 um) and CC (15.6 x 15.6 um) as MIM over the devices |
| dummy | 60 x 23.9 um | one M1 of the cell's size with every terminal on VSS, and the cell row's buses |

The cell row's buses run on met1 at 0.6 um (VDD, X, Y, VMCG, VBN, VBP). The mirror row's VDD, VCASN and VSS run on met1 across the top row and over the two end columns, where met2 straps join the rows' VDD and VSS at both ends.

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
