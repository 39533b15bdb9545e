# Macro layout

wta_macro is placed by layout/wta_macro.tcl from the drawn blocks as their own scripts leave them in `build/layout`. It is 972 x 107.4 um (104,390 um2, `signoff run signoff/wta_macro.toml`). The core sits at the right, with the nine comparator tiles abutted under its cell row, one under each cell. The blocks that bias it sit to its left in two rows, with a band of met1 lines between the rows that carries the core's buses out to them.

| Block | Lower-left corner | Size |
|---|---|---|
| wta_core | (372, 15.2) | 600 x 92.2 um |
| comparator 0 to 7, floor comparator | (432 + 60 i, 0) | 60 x 15.2 um each |
| bias_tree | (0, 44) | 198 x 52 um |
| replica_stack | (212, 46) | 134.5 x 50 um |
| mode_buffer | (0, 0) | 10.4 x 25.4 um |
| y_boost | (270.8, 0) | 59.2 x 32.6 um |

The replica stack sits 2 um above the bias tree, so that the two blocks' VDD bars line up and their VSS bars overlap.

## Pins

Every pin is labelled in the macro's own cell on metal that reaches its edge, and the LEF abstract (`build/layout/wta_macro.lef`, written by Magic's `lef write -hide` at the end of the script) carries each pin on that metal with everything else under obstruction. signoff's lef check passes on it.

| Pin | Side | Layer | Position |
|---|---|---|---|
| IIN0 to IIN7 | top | met2 | x = 489 + 60 i um, straight above each input mirror |
| IBIAS | top | met2 | x = 201.1 um |
| MODE, CLEAR | left | met2 | y = 11.4 and 14.2 um |
| WIN0 to WIN7, WIN_FLOOR | bottom | met2 | x = 491.5 + 60 i um, at the right of each comparator |
| VDD | top and bottom, right | met4 spine (x = 363 to 367 um), met2 (y = 52.6 to 65.6 um) | |
| VSS | top and bottom, right | met4 spine (x = 357 to 361 um), met2 (y = 15.2 to 25.2 um) | |

The template array sits above the macro, so the match currents enter at the top edge and the comparator outputs leave at the bottom edge towards the logic.

## Routing

- Each block port leaves on met3 to a met2 track of its own beside the block, which runs to its line in the band. The band lines are the core's buses (X, Y, VMCG, VBN, VBP, VPARK, VSNK, LTAH, WTAH) carried out of its left end on met1, and CLRL between the mode buffer and y_boost.
- VCASN rises from the bias tree to the core's mirror row on met1 above the replica stack. IBIAS rises to the top edge.
- VTH leaves the replica stack on its own track, drops under the band and runs under the core's dummy column to the comparators' INN bus. The comparators' VBN leaves the band beside the core the same way.
- Each cell's z reaches met4 over its CZ (2.4 to 3.6 um into the tile, from 11.5 um up), and a met4 track carries it straight down to its comparator's INP.
- IFLOOR runs on met5 under the comparators' VSS from the bias tree to the floor comparator's INP, which the floor cell's z also reaches.

## Supplies

Two met4 spines beside the core run over the full height. The blocks' VDD and VSS bars, the core's straps at its left end and the comparators' VDD bus reach them on met1. At the right the core's straps are VDD and VSS pins of their own. met5 straps over the core tie its right end to the spines (VDD 16 um wide over the core's VDD strap, VSS 4.4 um over the core's VSS strap and 9.6 um over the comparator row).

In the loser-take-all mode every M1P sources the common current from VDD, and in the winner-take-all mode every M1 sinks its input into VSS, so a drop along a strap between two cells is an offset between them. `python3 layout/strap_drop.py` solves each strap as a resistive line at the kit's typical sheet resistances, with each cell's current drawn where it enters the strap (M1 12 um and M1P 45 um into the tile, 1.8 uA of tail and 2 uA of comparator with each M1) and the met1, spine and met5 paths to the pins:

| Mode | Supply | Case | Both sides fed | Left side only |
|---|---|---|---|---|
| WTA | VSS at M1 | all inputs at 10 uA | 32 uV | 55 uV |
| WTA | VSS at M1 | all inputs at 20 uA | 56 uV | 92 uV |
| LTA | VDD at M1P | common current 11 uA | 25 uV | 34 uV |
| LTA | VDD at M1P | common current 21 uA | 49 uV | 65 uV |
| LTA | VDD at M1P | common current 25 uA | 58 uV | 78 uV |

Every case holds the largest drop between two input cells under 0.1 mV, fed from both sides or from the left side alone. At gm/I near 10 for M1, 56 uV is 0.06% of offset. The extraction is capacitance only and cannot show these drops.

## Checks

`signoff run signoff/wta_macro.toml` runs Magic's full DRC and the kit's KLayout deck on the macro, LVS against the macro's schematic (the blocks' netlists and spice/wta_macro.spice, concatenated by the Makefile), the LEF check and one row on the macro alone: each cell in turn leading by 1% at 10 uA in both modes, the least of the leader's z over VTH and VTH over every other z, at least 30 mV. That leaves room for the comparator's trip offset (10 mV at most, 1.7 mV sigma) and the replica's VTH error (12 mV at most) against the 40 to 80 mV that VTH sits under the winner.

signoff/wta.toml simulates wta_macro as extracted from this layout in every bench that holds the macro. The model's block runs simulate each block extracted from its own layout. The loop bench builds its winner cell and its eight others from the schematics of input_mirror and wta_cell, as the specification asks, and takes the bias tree, replica stack, mode buffer and y_boost as extracted.

## Results

From the sign-off run of commit 3e54510 named in the README: `signoff run signoff/wta_macro.toml` gave SIGNOFF PASS (DRC, LVS, LEF, pex and macro_margin at 66.7, 59.1 and 73.0 mV at tt, ss_cold and ff_hot, on the extracted macro), and every row of signoff/wta.toml was judged on the extracted macro, with the loop rows' cells from their schematics.

## Failures on the way

- Magic rounded the generators' half-grid contacts when a session that had started on the 10 nm grid wrote cells that other scripts had drawn on the 5 nm grid (design note on the layout grid).
- Contacts from met4 to met5 drawn 0.8 um wide got no cut in the GDS, although Magic's own extraction connected them, so the flat extraction that LVS reads left IFLOOR open. Every via4 area is now 1.2 um or more.
