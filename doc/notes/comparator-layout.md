# Comparator layout

The comparator is drawn by layout/comparator.tcl as one tile, the cell `comparator`, 60.0 x 15.2 um (912 um2). The macro repeats it nine times in a row at the core's 60 um cell pitch, one tile under each cell, so that each z comes straight down to its own comparator. The devices and sizes are those of the schematic: the NMOS pair M1 and M2 (10/1), the PMOS load M3 and M4 (20/1), the tail M5 (8/2), the inverter M6 (2/0.5) and M7 (0.42/2) on the OTA's output, and the output inverter M8 (1/0.15) and M9 (0.42/0.15). INP drives M2, on the load's diode side, and INN (VTH) drives M1 on the output side, so that the output node's swing kicks VTH and not z (design note on comparator kickback). The output inverter restores the sense, so OUT is high when INP is above INN.

The sheet xschem/comparator.sch is drawn by hand with wires and labels, and it replaced the script that typed it out. Before the inputs were swapped, `make netlists` gave a build/xschem/comparator.spice equal to the old one line for line, and `signoff sim signoff/wta.toml decision --corner tt` gave 0.7716 us both before and after the redraw.

## Tile

The NMOS devices sit on the left in one p-tap ring and the PMOS devices on the right in one n-well with its n-tap ring. Every diffusion starts at the same height, and four met2 tracks (outb, tail, mirror, ota) run across the device row, with a via wherever a track meets a contact column of its net. INN, VBN and VDD run as met1 buses under the row, and VSS runs along the top edge as met1 and met2, joined by a via1 array, so that the row abuts the core's VSS strap above it. Gates reach the buses below through met2 jumpers.

| Port | Layer | Place in the tile (um) |
|---|---|---|
| INP | met4 | track x = 2.4 to 3.6, y = 11.4 to 15.2, touching the top edge, label at (3.0, 14.9) |
| INN | met1 | bus y = 0.5 to 1.1, full width, label at (0.3, 0.8) |
| VBN | met1 | bus y = 1.5 to 2.1, full width, label at (0.3, 1.8) |
| OUT | met2 | pad x = 59.05 to 59.95, y = 0 to 1.0, touching the bottom edge, label at (59.5, 0.3) |
| VDD | met1 | bus y = 2.6 to 4.0, full width, label at (0.3, 3.3) |
| VSS | met1 and met2 | bus y = 12.2 to 15.2, full width along the top edge, label on met1 at (0.3, 13.7) |

INP comes down on met4 past the VSS bus to a stack at x = 3.0 um: via3 to met3, via2 to a met2 track, and via1 onto the top gate pads of the two M2 fingers. Met3 is used only in that stack (x = 2.5 to 3.5 um, y = 10.7 to 12.2 um) and met4 only by the INP track, so the macro can run a met3 line across the row anywhere else. M8 and M9 sit right of the load's well, each in a ring of its own, and OUT runs down on met2 at x = 59.5 um. The NMOS ring keeps 5.0 um from the left edge, and M9's ring 0.8 um from the right edge.

Three tiles abutted side by side gave no error in Magic's full rules and none in the kit's KLayout deck (a scratch script under build/, not committed). The abutment with the core above is checked by the macro's DRC (design note on the macro layout).

## Matching

The threshold offset is set by the mismatch of the pair and of the load, so both are split into fingers with dummies at the ends.

- The input pair is two diffusions of two 5/1 fingers each, the tail in the middle column and a drain at each end. The left diffusion holds M2 then M1 and the right one M1 then M2, so the fingers run M2 M1 M1 M2, a common centroid, and both devices see the same diffusion edges. An NMOS dummy finger stands at each end with the same gap (0.6 um) as between the two diffusions. The dummies cannot share diffusion with the pair, because the pair's sources are on tail and not on VSS, and a shared dummy would be an extra device in LVS.
- The load is one diffusion of ten 5/1 fingers with shared VDD sources. The eight inner fingers drain in pairs M3 M4 M4 M3, and the two end fingers are dummies with every terminal on VDD. All inner gates are joined along the top and tied to the M3 drains there.
- M5 is two 4/2 fingers with the tail in the middle column.

Every dummy has all its terminals on VSS (NMOS) or VDD (PMOS), so LVS drops it. LVS merges the fingers and matches the schematic's 9 devices and 6 ports.

## Rows and limits

signoff/comparator.toml holds the tile at the macro's three corners, with the flop's supply at each corner's vccd. Its bench (benches/comparator.sp) simulates the extracted tile with VBN from the bias tree and INN on VTH from the replica stack, both from their schematics, and one sky130_fd_sc_hd__dfxtp_1 input on OUT, as in the macro. VTH came to 0.94, 0.99 and 0.87 V at tt, ss_cold and ff_hot.

- comparator_offset is INP less INN where OUT crosses mid-supply in a DC sweep of INP, with nominal devices. The limit is 10 mV either way. In the macro the worst margin at a 1% lead (the winner's z over VTH, or VTH over the top loser) is 59 to 89 mV in the sign-off run named in the README. An offset of 10 mV plus three sigma of mismatch (about 5 mV) takes at most a quarter of the smallest.
- comparator_delay is the slower of the two edges when INP steps from 100 mV under VTH to 40 mV over it and back, with 10 ns edges, from the step's midpoint to OUT crossing mid-supply. The overdrive of 40 mV is under the least of those margins, and the underdrive of 100 mV is about where a 1% loser settles (core_separation of 169 mV or more, less VTH's depth of 58 to 72 mV under the winner, design note on the threshold depth). The limit is 0.5 us, a tenth of the 5 us that the decision rows allow, because the comparator adds its delay to every decision.

## Figures

From `signoff run signoff/comparator.toml` in the sign-off run named in the README (SIGNOFF PASS). The tile is extracted with capacitance only, and the bench simulates that netlist.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset (comparator_offset, limit 10 mV either way) | -0.58 mV | 1.95 mV | -1.56 mV |
| delay, slower edge (comparator_delay, limit 0.5 us) | 40 ns | 40 ns | 45 ns |
| rise delay, 100 mV under to 40 mV over | 35 ns | 31 ns | 45 ns |
| fall delay, 40 mV over to 100 mV under | 40 ns | 40 ns | 40 ns |
| VTH | 0.938 V | 0.988 V | 0.870 V |

Before the inputs were swapped, the tile gave 0.60, -1.94 and 1.58 mV and 69, 67 and 73 ns (`signoff run signoff/comparator.toml` on commit 092d428). The output inverter takes the slow rise of the first inverter's pull-down (M7 at L = 2) off OUT. Twenty seeded mismatch draws of the first tile at tt (`signoff sim signoff/comparator.toml comparator --corner tt --samples 20`) gave an offset sigma of 1.74 mV. The swap moves no device of the pair or the load, and the draws were not repeated. The rows themselves use nominal devices.

The planted fault tests/faults/comparator_pair_drains_swapped.patch swaps the drains of the pair's right diffusion, so that its M1 finger (on INN) drains into mirror and its M2 finger (on INP) into ota. LVS catches it (signoff run above, faults 1 of 1).
