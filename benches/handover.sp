* gopal-argmax hand-over between decisions held 6 us apart
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor vdd vccd 0 fixture

* MATCH CURRENTS
* Each case holds 6 us, a little over the 5 us aim, so every case starts from the state that the one
* before it left behind rather than from an operating point.
* 0 to 4 us: cell 0 leads at 20 uA, the others at 16 uA
* 4 us, lead_swap: cell 5 takes the 25% lead
* 10 us, inputs_removed: every input drops to 0, the floor cell must win
* 16 us, floor_to_low_level: cell 2 at 2.5 uA, the others at 2 uA
* 22 us, level_up: cell 6 at 20 uA, the others at 16 uA
* 28 us, level_down: cell 1 at 2.5 uA, the others at 2 uA
i0 iin0 0 pwl(0 20u 4u 20u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u)
i1 iin1 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2.5u)
i2 iin2 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2.5u 22u 2.5u 22.01u 16u 28u 16u 28.01u 2u)
i3 iin3 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u)
i4 iin4 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u)
i5 iin5 0 pwl(0 16u 4u 16u 4.01u 20u 10u 20u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u)
i6 iin6 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 20u 28u 20u 28.01u 2u)
i7 iin7 0 pwl(0 16u 4u 16u 4.01u 16u 10u 16u 10.01u 0 16u 0 16.01u 2u 22u 2u 22.01u 16u 28u 16u 28.01u 2u)

* CASE NUMBER AND EXPECTED WINNER
* Both step across each input edge. The floor cell is winner 8.
vsequence sequence 0 pwl(0 0 4u 0 4.01u 1 10u 1 10.01u 2 16u 2 16.01u 3 22u 3 22.01u 4 28u 4 28.01u 5)
vexpected expected 0 pwl(0 0 4u 0 4.01u 5 10u 5 10.01u 8 16u 8 16.01u 2 22u 2 22.01u 6 28u 6 28.01u 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win_floor) v(sequence) v(expected)
tran 2n 34u 0 10n
wrdata handover.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor sequence expected
.endc
.end
