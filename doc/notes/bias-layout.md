# Bias tree and replica stack layout

Both blocks are drawn by layout/bias_tree.tcl and layout/replica_stack.tcl from the kit's device generators, with the procs that they share in layout/bias_procs.tcl. Every unit device is one generated finger with the generator's own guard ring, and neighbours in a row overlap on one ring strip, so each unit sees the same ring on four sides and a like neighbour on each side. Each row ends in a dummy unit with every terminal on its supply (VSS for an n-channel unit, VDD for a p-channel one), which LVS drops. Mirror units that copy each other stand in one row, in one orientation, and every ratio between them is a count of units.

Both blocks stand left of the core and of the comparator row, and share one floorplan:
- VSS runs along the bottom and VDD along the top as met1 and met2 bars, 4 um high and full width, joined by a via1 array and labelled as ports on both layers at both ends.
- The n-channel rows stand on the VSS bar, with their rings' met1 lying on it. The p-channel rows hang from the VDD bar in the same way, in one n-well.
- Between them the buses run on met1, 0.5 um wide at a 2.4 um pitch. Every terminal reaches its bus on a met2 track. The scripts record each met2 shape with its net and stop where two nets come closer than the spacing rule.
- Each port other than VDD and VSS ends its bus in a via1 and a met2 stub on the right edge, 0.4 um high and labelled on the stub. The stubs are 2 um apart.
- The MIMs to VSS stand on the VSS bar and those to VDD hang from the VDD bar, so each bottom plate (met3) reaches its bar through via2 in the plate's right margin. The top plate leaves on a met4 tab, 1 um wide and reaching 2.3 um past the plate, to a met3 island 1.3 um off the plate, and drops on met2 to its bus. Each capacitor lies over its own bus or over the devices that drive its line. met4 is used only over the capacitors and in these tabs, and met5 is not used.
- The high-resistance poly resistors are snakes under the buses, with both contacts at the bottom.

| Block | Size | Area |
|---|---|---|
| bias_tree | 198.0 x 52.0 um | 10,296 um2 |
| replica_stack | 134.5 x 50.0 um | 6,725 um2 |

## Bias tree

| Row | Units, left to right |
|---|---|
| tail row, 8/2 on the VSS bar | dummy, five ceiling units, M38, M1, M3, M4, M1, six ceiling units, dummy |
| 8/4 row under the VDD bar | dummy, M42, M39, M41, M39, M42, dummy |
| VBP diode, 0.42/8, four rows | dummy, eight units of M6, dummy in each row |

- The tail units are drawn as the core's MTAIL (turned, gate contact to the right), because VBN sets the nine tails of the core and the comparator tails. The reference units (M1, M3 and M4) stand in the middle, and the ceiling's centroid lies 2.1 um (0.23 of a pitch) from theirs. M3's source reaches M4's drain on a met2 jog under M3's gate via.
- The 0.42/8 units are drawn as the core's MICG. Their sources go down to met1 VDD lines over the ring strips between rows, and not to the rings' local interconnect, which would put kilohms in the sources. Each unit's drain joins its gate contact, and one met2 track down each column of the array takes it to VBP.
- In the 8/4 row the two diode units stand on both sides of the floor source M41, and the two VCASN units at the ends.
- M44, M45, M47, M48, M62, M61 and M5 stand left of the tail row, each in its own ring, with R3 at the left edge beside M44. R1 and R2 lie in the gaps of tail units 4 and 5. M46 has its own n-well at the left end.
- M5 (2/2) and M61 (6/2) stay single devices, as in the schematic. Drawn as one and three 2 um units they would make the change of IbCG between the modes a count, but the extracted netlist would then simulate three 2/2 devices where the schematic has one 6/2, and at L = 2 um the current per um moves with W (design note on bias ratios from unit devices).
- C6 lies over the small devices, C1, C2 and C5 over the tail row, C4 over the 8/4 row and C3 over the diode array.

In the loser-take-all mode the ceiling's 24 uA enters the VSS bar beside the reference units. Solved as a resistive line by a short script, not committed (0.125 ohm per square for met1 and for met2, both ends of the bar held at VSS, every unit's current at its position), the bar puts at most 9.4 uV between the reference units' sources and any ceiling unit's, under 0.05% of current.

## Replica stack

| Row | Units, left to right |
|---|---|
| MCG copies, 2/2 on the VSS bar | dummy, sixteen units of M17, dummy |
| M33 | dummy, M33, dummy, as the bias tree's tail units |
| 8/4 row under the VDD bar | dummy, M34, M36, M38, M34, dummy |
| MICG copies, 0.42/8, two rows | dummy, eight units of M1, dummy in each row |

- The MCG copies are drawn with the core's MCG generator call (one unturned finger, gate contact on top, own ring), and M37 with the core's M2 call at W = 2.5 um (turned, gate contact to the left, own ring), so that VMCG and VTH track x in the same finger form and orientation. Each MCG copy's drain and gate rise on met1 into the VMCG bus, and a met2 strap across the row takes the sources to x_replica.
- The MICG copies are drawn as the core's MICG. Gates and drains leave on two met2 tracks down each column, to VBP and VMCG.
- M40 is one 18/1 finger with W along y, as each finger of M1P, in the n-well of the 8/4 row. M39 (1/20) has its own ring, and R1 lies at the left edge.
- C3 (VTH) and C1 (VMCG) stand on the VSS bar over M37 and the MCG row and over their buses. C2 hangs over the right half of the 8/4 row and the pmos_gate bus, and C4 over M40, the diode that sets VPARK.
- x_replica is labelled in the top cell, though it is no port, because the bench reads it.

## Ports

Coordinates are in each block's own um, origin at its lower-left corner. Each met2 stub runs from 1.16 um inside the right edge to the edge, 0.4 um high, centred on the y given.

| Block | Port | Layer | Edge | Position |
|---|---|---|---|---|
| bias_tree | IBIAS | met2 | right, x = 198.0 | y = 13.25 |
| bias_tree | VBN | met2 | right | y = 18.05 |
| bias_tree | IFLOOR | met2 | right | y = 20.45 |
| bias_tree | VSNK | met2 | right | y = 22.85 |
| bias_tree | LTAH | met2 | right | y = 25.25 |
| bias_tree | WTAH | met2 | right | y = 27.65 |
| bias_tree | VCASN | met2 | right | y = 30.05 |
| bias_tree | VBP | met2 | right | y = 37.25 |
| bias_tree | VDD | met1 and met2 bar | top | y = 48.0 to 52.0, labels on both layers at x = 0.2 and 197.8, y = 50.0 |
| bias_tree | VSS | met1 and met2 bar | bottom | y = 0 to 4.0, labels on both layers at x = 0.2 and 197.8, y = 2.0 |
| replica_stack | VMCG | met2 | right, x = 134.5 | y = 10.25 |
| replica_stack | VTH | met2 | right | y = 15.05 |
| replica_stack | VBN | met2 | right | y = 17.45 |
| replica_stack | VPARK | met2 | right | y = 19.85 |
| replica_stack | VBP | met2 | right | y = 24.65 |
| replica_stack | VDD | met1 and met2 bar | top | y = 46.0 to 50.0, labels on both layers at x = 0.2 and 134.3, y = 48.0 |
| replica_stack | VSS | met1 and met2 bar | bottom | y = 0 to 4.0, labels on both layers at x = 0.2 and 134.3, y = 2.0 |

## Rows

Each block has a configuration of kind analog with the macro's three corners and two project rows on the block alone. The benches run operating points in both modes on the extracted block.

The bias tree's bench drives 5 uA into IBIAS and reads the pin current through a zero-volt source. Each output drives a copy of the device that it drives in the macro, with the drain held at that device's level in the settled macro at tt (10 uA, 10% lead): a tail (8/2) at x, 0.27 V, a comparator tail at its pair's sources, 0.30 V, MICG at y, 0.75 V, the floor pin at a winner's z, 1.0 V, an MSNK (8/4) at 1.0 V, and MN0 at 10 uA.
- bias_tree_ratio is the worst error of the tail, comparator tail and floor currents against IBIAS times 2/5, 2/5 and 1/5, at most 12%. The floor current must stay well under the smallest input (2 uA) and lifts the floor cell's z in the hand-over to the floor, which handover_time holds at 5 us and which takes 3.49 us at ss_cold, so a floor current 12% low still leaves that case inside the row. A tail error of 12% moves x by about 4 mV, which the replica's own tail-fed currents follow. The schematic's worst is 8.7% (ff_hot), where the floor source and M38 run at drain voltages other than their diodes'.
- bias_tree_ceiling is the ceiling current with the ceiling cell's z at 1.0 V, 21 to 25.5 uA. NONE in the loser-take-all mode means that no input is under the ceiling. Inputs run to 20 uA and must read under the ceiling at a 1% lead, so the ceiling must exceed 20.2 uA, and 21 uA leaves 5% over the range. The function and hand-over benches put every input at 26 uA and expect NONE, so the ceiling must stay under 25.7 uA, and 25.5 uA keeps 0.2 uA clear of that.
- IbCG in both modes, the sink and the pin level are printed, not judged. IbCG is set by a width ratio at widths other than the reference's, and the loop rows of the macro hold it.

The replica stack's bench takes VBN and VBP from the bias tree's schematic and sets two core cells (wta_cell, schematic) beside the extracted replica, each with x held at the replica's x. In the first, y is held at 0.75 V and a servo moves the cell's VMCG until MCG takes exactly what its own MICG gives. In the second, the tail and MCG are off, so x carries M2 alone, and a servo moves M2's gate until it carries 4 uA, the current density of M37 at its nominal 1 uA. Each servo must settle within 1 nA, or the measure fails.
- replica_vmcg is VMCG - x of the replica less that of the cell, worst of both modes, at most 10 mV. An error of VMCG moves the core's x against its replica level, where y_boost starts 63 mV or more above it (design note on the hand-over boost), and 10 mV keeps that start within a sixth.
- replica_vth is VTH - x of the replica less M2's VGS at the same density, worst of both modes, at most 15 mV. M37's width was chosen with this difference already in place, 7 to 12 mV at the corners, so the row holds its drift. The smallest resolve margin at a 1% lead is 59 mV (ss_cold), and with the figure at its limit that margin would still hold six sigma of the replica and comparator offsets (about 3 mV sigma, design note on decisions at low levels).

## Figures

From `signoff run signoff/bias_tree.toml` and `signoff run signoff/replica_stack.toml` on commit d90cdc0, extracted layout (capacitance only). Both ended in SIGNOFF PASS, with zero errors in Magic's full DRC and the kit's KLayout deck and an LVS match. Mismatch was not simulated.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias_tree_ratio | 6.18% | 1.39% | 8.71% |
| tail, comparator tail and floor errors | 1.20, 1.70, 6.18% | 0.86, 1.39, 0.41% | 1.60, 2.08, 8.71% |
| bias_tree_ceiling | 24.23 uA | 24.38 uA | 24.12 uA |
| IbCG in WTA and LTA | 62.1, 14.0 nA | 57.5, 12.3 nA | 65.4, 15.4 nA |
| MSNK at 1.0 V | 1.39 uA | 1.49 uA | 1.30 uA |
| input pin at 10 uA | 0.251 V | 0.255 V | 0.236 V |
| replica_vmcg (WTA, LTA) | 0.66 mV (-0.66, 0.43) | 1.13 mV (-1.13, -0.11) | 1.34 mV (0.02, 1.34) |
| replica_vth (WTA, LTA) | 9.65 mV (8.84, 9.65) | 7.56 mV (6.64, 7.56) | 12.03 mV (11.34, 12.03) |
| x of the replica in WTA and LTA | 0.270, 0.203 V | 0.273, 0.206 V | 0.255, 0.192 V |

`signoff sim` of both benches with `--schematic` gave the same figures within 0.05% and 0.02 mV. With both blocks extracted in a scratch copy of the macro's configuration (their layout keys added, not committed), the bias bench gave 51.70 and 65.82 uA at tt (51.72 and 65.84 uA on the schematics) and the resolve bench 66.3 and 75.6 mV of margin with no wrong word.

The sheets were redrawn with instance arrays before the layout. A sorted diff of the device lines of the netlists before and after, instance names aside, differed only in M5's and M61's widths, written 2.0 and 6.0 before and 2 and 6 now. `signoff sim signoff/wta.toml bias --corner tt` printed current_ua=51.72, lta_current_ua=65.842, supply_ua=213.72, lta_supply_ua=137.57 before and after.

## Failures on the way

- The generated rings' met1 stops 0.05 um short of its neighbour's on a shared strip, which Magic flags (met1.2) where it meets a supply bar. One met1 strip now joins each row's rings.
- A solid join from the tail units' source rows to the VSS bar made the rows wide metal, 0.05 um from the gate contacts (met1.3a). The join is split in fingers under 3 um, as in the core.
- The diode array's top VDD line first merged with the VDD bar, which made it wide metal 0.225 um from the gate contacts (m1.3ab). The line now keeps 0.38 um from the bar and joins it through the met1 column at the array's end.
- The top-plate islands first sat 0.45 um off their plates, against 1.2 and 1.34 um (capm.2b, capm.11). They sit 1.3 um off now.
- The snakes first extracted 3.5 to 3.8 um short of the schematic, because the contact heads lie inside the generator's segment length. The segment lengths are set from extraction. R3 at 20.085 um a segment extracted at 117.53 um, while 20.08 and 20.09 um gave 116.97 and 117.03 um, so 20.08 um is used.
