* gopal-argmax hand-overs between decisions in sequence
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture

* MATCH CURRENTS
* Each case starts from the state that the one before it left behind rather than from an operating
* point. The first six hold 6 us, a little over their 5 us aim. The 1% lead at 2 uA is held 24 us, about
* three time constants of z, so that the swap after it starts from a lead near its full separation, and
* the 1% cases at 2 uA hold 14 us against their 10 us.
* 0 to 4 us: cell 0 leads at 20 uA, the others at 16 uA
* 4 us, lead_swap: cell 5 takes the 25% lead
* 10 us, inputs_removed: every input drops to 0, the floor cell must win
* 16 us, floor_to_low_level: cell 2 at 2.5 uA, the others at 2 uA
* 22 us, level_up: cell 6 at 20 uA, the others at 16 uA
* 28 us, level_down: cell 1 at 2.5 uA, the others at 2 uA
* 34 us, low_removed: every input drops to 0 from 2 uA
* 40 us, floor_to_1pct: cell 3 at 2.02 uA, the others at 2 uA
* 64 us, swap_1pct: cell 4 at 2.02 uA, cell 3 back to 2 uA
* 78 us, level_1pct: cell 6 at 10.1 uA, the others at 10 uA, held 8 us
* 86 us, down_1pct: cell 7 at 2.02 uA, the others at 2 uA
* Loser-take-all, where the smallest input wins and the ceiling cell (winner 8) sinks 24 uA:
* 100 us, mode_to_lta: MODE rises, cell 3 at 8 uA, the others at 10 uA
* 106 us, lta_lead_swap: cell 6 at 8 uA, cell 3 back to 10 uA
* 112 us, lta_ceiling: every input at 26 uA, the ceiling cell must win
* 118 us, lta_ceiling_to_1pct: cell 5 at 1.98 uA, the others at 2 uA, held 24 us
* 142 us, lta_swap_1pct: cell 2 at 1.98 uA, cell 5 back to 2 uA
* 156 us, lta_level_1pct: cell 1 at 9.9 uA, the others at 10 uA, held 8 us
* 164 us, lta_down_1pct: cell 4 at 1.98 uA, the others at 2 uA, the old winner now one of them, held 24 us
* 188 us, mode_to_wta: MODE falls, cell 0 at 12 uA, the others at 10 uA
i0 iin0 0 pwl(0 20u 4u 20u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2u 78u 2u 78.01u 10u 86u 10u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 12u)
i1 iin1 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2.5u 34u 2.5u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2u 78u 2u 78.01u 10u 86u 10u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 10u)
i2 iin2 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2.5u 22u 2.5u 22.01u 16u 28u 16u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2u 78u 2u 78.01u 10u 86u 10u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 10u)
i3 iin3 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2.02u 64u 2.02u 64.01u 2u 78u 2u 78.01u 10u 86u 10u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 10u)
i4 iin4 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2.02u 78u 2.02u 78.01u 10u 86u 10u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 10u)
i5 iin5 0 pwl(0 16u 4u 16u 4.01u 20u 10u 20u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2u 78u 2u 78.01u 10u 86u 10u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 10u)
i6 iin6 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 20u 28u 20u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2u 78u 2u 78.01u 10.1u 86u 10.1u 86.01u 2u 100u 2u 100.01u 0 188u 0 188.01u 10u)
i7 iin7 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u 34u 2u 34.01u 0 40u 0 40.01u 2u 64u 2u 64.01u 2u 78u 2u 78.01u 10u 86u 10u 86.01u 2.02u 100u 2.02u 100.01u 0 188u 0 188.01u 10u)

* In the loser-take-all cases each pin is sunk by the array's nfet_01v8 output, mirrored from
* its reference, which is 0 in the winner-take-all cases.
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 2u 156u 2u 156.01u 10u 164u 10u 164.01u 2u 188u 2u 188.01u 0)
iref1 0 ref1 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 2u 156u 2u 156.01u 9.9u 164u 9.9u 164.01u 2u 188u 2u 188.01u 0)
iref2 0 ref2 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 1.98u 156u 1.98u 156.01u 10u 164u 10u 164.01u 2u 188u 2u 188.01u 0)
iref3 0 ref3 pwl(0 0 100u 0 100.01u 8u 106u 8u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 2u 156u 2u 156.01u 10u 164u 10u 164.01u 2u 188u 2u 188.01u 0)
iref4 0 ref4 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 2u 156u 2u 156.01u 10u 164u 10u 164.01u 1.98u 188u 1.98u 188.01u 0)
iref5 0 ref5 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 1.98u 142u 1.98u 142.01u 2u 156u 2u 156.01u 10u 164u 10u 164.01u 2u 188u 2u 188.01u 0)
iref6 0 ref6 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 8u 112u 8u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 2u 156u 2u 156.01u 10u 164u 10u 164.01u 2u 188u 2u 188.01u 0)
iref7 0 ref7 pwl(0 0 100u 0 100.01u 10u 106u 10u 106.01u 10u 112u 10u 112.01u 26u 118u 26u 118.01u 2u 142u 2u 142.01u 2u 156u 2u 156.01u 10u 164u 10u 164.01u 2u 188u 2u 188.01u 0)

* MODE
vmode mode 0 pwl(0 0 100u 0 100.01u {vccd} 188u {vccd} 188.01u 0)

* CASE NUMBER AND EXPECTED WINNER
* Both step across each input edge. The floor cell is winner 8.
vsequence sequence 0 pwl(0 0 4u 0 4.01u 1 10u 1 10.01u 2 16u 2 16.01u 3 22u 3 22.01u 4 28u 4 28.01u 5 34u 5 34.01u 6 40u 6 40.01u 7 64u 7 64.01u 8 78u 8 78.01u 9 86u 9 86.01u 10 100u 10 100.01u 11 106u 11 106.01u 12 112u 12 112.01u 13 118u 13 118.01u 14 142u 14 142.01u 15 156u 15 156.01u 16 164u 16 164.01u 17 188u 17 188.01u 18)
vexpected expected 0 pwl(0 0 4u 0 4.01u 5 10u 5 10.01u 8 16u 8 16.01u 2 22u 2 22.01u 6 28u 6 28.01u 1 34u 1 34.01u 8 40u 8 40.01u 3 64u 3 64.01u 4 78u 4 78.01u 6 86u 6 86.01u 7 100u 7 100.01u 3 106u 3 106.01u 6 112u 6 112.01u 8 118u 8 118.01u 5 142u 5 142.01u 2 156u 2 156.01u 1 164u 1 164.01u 4 188u 4 188.01u 0)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(vdd) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win_floor) v(sequence) v(expected)
tran 2n 194u 0 10n
wrdata handover.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor sequence expected
.endc
.end
