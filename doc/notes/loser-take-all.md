# Loser-take-all mode

The loser-take-all mode (LTA) reports the smallest input in the same one-hot word and index. MODE high selects it. Every z is sunk its pin's own current (the cascode MN0's drain switched from the diode MP1 to z) and sourced a common current through a PMOS M1P per cell with its gate on y, so only the smallest input can hold its z up. The follower, x, MCG, the tails, Cc, VTH and the comparators are shared with the winner-take-all mode (WTA). The plan is in the architecture ("Loser-take-all mode") and the faults found in it are the design review's rows V2 to V5.

Figures below name their runs. "Development deck" means a scratch deck on the same netlists outside the benches, not committed.

## Failures on the way, and their fixes

### M1P's drain switch leaked, then cascoded

MPD, the PMOS in series with M1P's drain, was first drawn at L = 0.15 um. Off in WTA, it leaked enough current from VDD into z to halve the separation of a 1% lead at ff_hot (development runs of the resolve bench on the schematic). At L = 0.5 um it no longer leaked, but in LTA it acted as a cascode under M1P and raised R_z, which slowed the low-level cases. L = 0.25 um keeps the WTA separation and leaves the LTA separation at a 1% lead near the WTA figures: about 670 to 710 mV at 10 uA and 133 to 161 mV at 2 uA, against WTA's 110 to 155 mV at 2 uA (development runs of the resolve deck on the schematic, tt, ss_cold and ff_hot).

### The LTA loop wanted less IbCG

M1P's gates put about 29 pF on y (nine gates of 360 x 1 um), and M1P runs in weak inversion, so its gm is high. With the whole IbCG, the LTA loop had less phase margin at low levels than with a quarter of it (development runs of the loop bench; those figures were not kept). In LTA the bias tree now passes only the quarter of the IbCG line that M5 sets; M61 and its drain switch M62 add the other three quarters in WTA. The loop bench prints the result in both modes.

### The hand-over boost made the LTA loop ring

With y_boost running in LTA as in WTA, the decision bench in LTA rang: comparator 7 toggled three times and the decision took 3.6, 5.7 and 2.4 us at tt, ss_cold and ff_hot, against 1.0 to 1.2 us without the boost (`signoff sim signoff/wta.toml decision_lta --schematic` on a scratch copy, which runs the extracted core). Two causes add up:

- The boost's threshold is a current ratio: MSENSE carries ten IbCG at the replica level of x, and the copy must fall under MREF. With a quarter of IbCG in LTA and the whole MREF, the ratio was 2.5, and the boost tripped on the 90 mV rise of x that an ordinary decision makes.
- y in LTA carries M1P's gates, and M1P is in weak inversion, so each millivolt on y moves the common current by several percent. The 3.5 to 4 uA of the WTA boost moves it far too fast.

Holding the boost off in LTA (the first fix) was not enough, and is recorded below.

### A mode change left every z high

With the boost off in LTA, a change from WTA to LTA left all eight comparators high for 10 to 25 us at tt and ff_hot (handover bench, case mode_to_lta; development deck with the array sinks in both modes). At the change, y moves from its WTA level onto the M1P gates, which were parked at VPARK. The charge shared between them left the gates 30 to 40 mV under the parking level, so the common current was about twice the inputs for the first hundred nanoseconds and every z rose to the rail. x followed, every MCG turned off, and only IbCG was left to raise y. As the losers fell, their Cc pulled the same charge back out of y, so they fell at IbCG over their summed Cc, about 35 mV/us. A step down in level in LTA (every input falling) does the same, since the common current is then above every input.

Attempts, each run on the same development deck (the mode change from 2 uA in WTA to cell 3 at 8 uA and the others at 10 uA, a step down to 2 uA with a 20% lead, every input at 30 uA, and back to WTA), times from the change to a settled correct word:

| Attempt | Change | Mode change into LTA (tt, ss_cold, ff_hot) | LTA decision bench |
|---|---|---|---|
| 0 | boost off in LTA, M1P parked at 10 uA | not settled in 6 us, 1.1 us, not settled | 1.0 to 1.2 us |
| 1 | boost on in LTA, as in WTA | 4.0, 4.2, 3.1 us | rings, 3.6 to 5.7 us |
| 2 | attempt 0, M1P parked at 0.5 uA (an ideal 25 nA into M40) | 1.4, 1.1, 5.2 us; the step down in level stays stuck at ff_hot | 1.0 to 1.2 us |
| 3 | M1P parked at 0.5 uA; in LTA the boost's reference a quarter (same threshold ratio as WTA) and one of the four MOUT fingers (about 0.25 uA) | 1.4, 1.1, 2.9 us; step down 3.6, 3.1, 4.4 us | 1.0, 1.2, 0.9 us, no ringing |
| 4 | attempt 3 with two MOUT fingers in LTA | 5.7, 3.5, 2.4 us | rings, 5.8 us at tt |

We keep attempt 3:

- M1P is parked near 0.6 uA, under every input: replica_stack's M39 at W/L 1/20 puts VPARK at 1.017 V at tt, 9 mV under the 1.026 V of the ideal 25 nA of the attempts (development operating point on the extracted core). After the change the common current starts below the inputs, so the z fall and x falls, and MCG pulls y down to the right level, which is the fast direction of the loop.
- In LTA the boost keeps its threshold, because MREF is split and only its quarter runs in LTA, and it drives one MOUT finger, about 0.25 uA into y. That is enough to lift y in a step down in level, and too little to ring. MREFB and MOUTB, the other three quarters, have their switches in series with their drains. MOUTB is one 6/1 device: drawn as three fingers of W = 6 in all, it fell in a pfet model bin whose parameters ngspice refuses (a fatal parameter check that the bench logs did not show), found by an operating point of the bench's own netlist.

The handover bench now holds the mode change each way and three LTA hand-overs, and the project rows handover_time and handover_low_level judge them with the WTA cases.

### The ceiling sat 7% high

Twelve ceiling units of 8/2 on VSNK were meant to sink 24 uA from the ceiling cell's z. Run against the array sinks with every input equal, the ceiling cell won only above 25.7, 26.1 and 25.7 uA of pin current at tt, ss_cold and ff_hot (development deck of operating points on the extracted core), because the units run at the ceiling cell's z rather than at the VDS of the bias tree's reference. Eleven units bring it near 24 uA. The function bench reads NONE with every input at 26 uA at every corner, and the hand-over bench's ceiling case uses 26 uA too. At 25 uA the handover case still read two inputs at ss_cold before the change to eleven units.

## The array's output in the benches

Where LTA runs, the benches sink each pin through an nfet_01v8 (W/L 100/5) mirrored from a reference current, with 0.5 pF and 5 Mohm on the pin, so that a losing pin falls towards VSS and never under it. The mirror's output runs at the pin's 0.2 to 0.25 V against its diode's 0.57 to 0.62 V, so it gives 2.5 to 3% less than its reference: 24.2 uA for 25 uA with the pin at 0.20 V, 24.4 uA at 0.25 V, and 9.75 uA for 10 uA at 0.25 V (development operating points of the sink alone at tt). The function and handover benches use these sinks only in their LTA cases, because a change from ideal sources to the sinks would start each sink from an uncharged gate. The mode-change attempts above used the sinks in both modes.

## Offset

The offset bench runs both modes on one mismatch draw per sample. Each mode is found by bisection on operating points over -8 to 8%, and the crossing is interpolated between the two ends of the last bracket. On the extracted core a sample first took 153 s alone (ten halvings a mode, and a second reading of the netlist for the change of mode, about 30 s each time with its mismatch), and the spec check of the fresh-clone CI took 1361 s, too much of its 30 minutes. The mode is now a node rather than a parameter, so the netlist is read once, KLU solves each point, and six halvings leave a bracket of 0.25%, within which z3 - z4 is near linear: 74 s a sample, and the crossing moved by under 0.0003% in both modes on that sample (development runs of one sample's deck).

Forty samples at tt on the schematic gave a sigma of 1.21% in WTA and 0.88% in LTA (`signoff sim signoff/wta.toml offset --corner tt --schematic --samples 40`), against the 1.1% aim of the LTA pair and the 1.5% of the rows. Four samples had given 1.58% in LTA, which is what four samples can scatter to.

## Where the mode stands

Every LTA row that the mode was built with passes in the sign-off run named in the README. Of two project rows added later, lta_step_down_low_level (the step down from a 1% lead at 10 uA to a 1% lead at 2 uA with CLEAR low) misses and stands in the pending list, and lta_loop_zero_input (the loop with the winner's input at zero) is met since CXY was added (design note on loop compensation). Their attempts are in the design note on loser-take-all at low levels, and the runs of both modes at the crossings of the ranges in the design note on the crossing runs. handover_low_level is 9.93 us at ff_hot against its 10 us, set by the LTA case of a 1% smallest input at 2 uA changing hands.
