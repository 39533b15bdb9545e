* gopal-argmax winner loop gain in both modes, broken at the follower gate of cell 0
* The macro is assembled here from its leaf blocks because cell 0 needs its follower gate on a node
* of its own. The break is DC-closed by an inductor and AC-driven through a capacitor.

.include $ROOT/build/xschem/input_mirror.spice
.include $ROOT/build/xschem/wta_cell.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p

* BIAS AND REPLICAS
xbias ibias vbn vbp vcasn ifloor vsnk ltah wtah vdd 0 bias_tree
xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack

* MODE BUFFER
.param lta = 0
vmode mode 0 {vccd * lta}
xmode mode ltah wtah 0 clrl vdd 0 mode_buffer

* Y BOOST
xboost x y vmcg vbn wtah clrl vdd 0 y_boost

* INPUT MIRRORS
xmirror0 iin0 z0 vcasn ltah wtah vdd 0 input_mirror
xmirror1 iin1 z1 vcasn ltah wtah vdd 0 input_mirror
xmirror2 iin2 z2 vcasn ltah wtah vdd 0 input_mirror
xmirror3 iin3 z3 vcasn ltah wtah vdd 0 input_mirror
xmirror4 iin4 z4 vcasn ltah wtah vdd 0 input_mirror
xmirror5 iin5 z5 vcasn ltah wtah vdd 0 input_mirror
xmirror6 iin6 z6 vcasn ltah wtah vdd 0 input_mirror
xmirror7 iin7 z7 vcasn ltah wtah vdd 0 input_mirror

* CELLS
xcell0 z0 zg0 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell1 z1 z1 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell2 z2 z2 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell3 z3 z3 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell4 z4 z4 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell5 z5 z5 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell6 z6 z6 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell7 z7 z7 x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell
xcell8 ifloor ifloor x y vmcg vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell

* COMPARATOR LOADS
xcmp0 z0 vth vbn win0 vdd 0 comparator
xcmp1 z1 vth vbn win1 vdd 0 comparator
xcmp2 z2 vth vbn win2 vdd 0 comparator
xcmp3 z3 vth vbn win3 vdd 0 comparator
xcmp4 z4 vth vbn win4 vdd 0 comparator
xcmp5 z5 vth vbn win5 vdd 0 comparator
xcmp6 z6 vth vbn win6 vdd 0 comparator
xcmp7 z7 vth vbn win7 vdd 0 comparator
xcmp8 ifloor vth vbn win_floor vdd 0 comparator

* ONE FLOP INPUT ON EACH COMPARATOR
xload0 0 win0 0 0 vccd vccd q0 sky130_fd_sc_hd__dfxtp_1
xload1 0 win1 0 0 vccd vccd q1 sky130_fd_sc_hd__dfxtp_1
xload2 0 win2 0 0 vccd vccd q2 sky130_fd_sc_hd__dfxtp_1
xload3 0 win3 0 0 vccd vccd q3 sky130_fd_sc_hd__dfxtp_1
xload4 0 win4 0 0 vccd vccd q4 sky130_fd_sc_hd__dfxtp_1
xload5 0 win5 0 0 vccd vccd q5 sky130_fd_sc_hd__dfxtp_1
xload6 0 win6 0 0 vccd vccd q6 sky130_fd_sc_hd__dfxtp_1
xload7 0 win7 0 0 vccd vccd q7 sky130_fd_sc_hd__dfxtp_1
xload8 0 win_floor 0 0 vccd vccd q8 sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS
* The core's estimated routing capacitance, as in wta_core before it was drawn.
cwx x 0 60f
cwy y 0 60f
cwz0 z0 0 20f
cwz1 z1 0 20f
cwz2 z2 0 20f
cwz3 z3 0 20f
cwz4 z4 0 20f
cwz5 z5 0 20f
cwz6 z6 0 20f
cwz7 z7 0 20f
cwz8 ifloor 0 20f

* LOOP BREAK
lbreak z0 zg0 1G
cbreak zg0 drive 1
vdrive drive 0 dc 0 ac 1

* MATCH CURRENTS AND SOURCE IMPEDANCE
* In WTA the ideal sources run (winner won, the others lost); in LTA each pin is sunk by the array's
* nfet_01v8 output mirrored from a reference, with the winner the smallest.
.param won = 10u lost = 9u
i0 iin0 0 {(1 - lta) * won}
i1 iin1 0 {(1 - lta) * lost}
i2 iin2 0 {(1 - lta) * lost}
i3 iin3 0 {(1 - lta) * lost}
i4 iin4 0 {(1 - lta) * lost}
i5 iin5 0 {(1 - lta) * lost}
i6 iin6 0 {(1 - lta) * lost}
i7 iin7 0 {(1 - lta) * lost}
.include $ROOT/benches/fixture.spice
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 {lta * won}
iref1 0 ref1 {lta * lost}
iref2 0 ref2 {lta * lost}
iref3 0 ref3 {lta * lost}
iref4 0 ref4 {lta * lost}
iref5 0 ref5 {lta * lost}
iref6 0 ref6 {lta * lost}
iref7 0 ref7 {lta * lost}
rsrc0 iin0 0 5Meg
rsrc1 iin1 0 5Meg
rsrc2 iin2 0 5Meg
rsrc3 iin3 0 5Meg
rsrc4 iin4 0 5Meg
rsrc5 iin5 0 5Meg
rsrc6 iin6 0 5Meg
rsrc7 iin7 0 5Meg
csrc0 iin0 0 0.5p
csrc1 iin1 0 0.5p
csrc2 iin2 0 0.5p
csrc3 iin3 0 0.5p
csrc4 iin4 0 0.5p
csrc5 iin5 0 0.5p
csrc6 iin6 0 0.5p
csrc7 iin7 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(z0) v(zg0)

* WINNER-TAKE-ALL: winner at 10 uA, the others at 9 uA
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_main.txt loop_mag loop_phase

* winner at 10 uA, the others at 5 uA
alterparam lost = 5u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_mid_losers.txt loop_mag loop_phase

* winner at 10 uA, the others at 2 uA, where the losers' M1 sit deep in triode
alterparam lost = 2u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_far_losers.txt loop_mag loop_phase

* winner at 2 uA, the others at 1.8 uA
alterparam won = 2u
alterparam lost = 1.8u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_low_current.txt loop_mag loop_phase

* winner at 10 uA, the others 1 percent below
alterparam won = 10u
alterparam lost = 9.9u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_close_losers.txt loop_mag loop_phase

* LOSER-TAKE-ALL
* the winner at 10 uA, the others 10 percent above
alterparam lta = 1
alterparam won = 10u
alterparam lost = 11u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_lta_main.txt loop_mag loop_phase

* at 20 uA
alterparam won = 20u
alterparam lost = 22u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_lta_20ua.txt loop_mag loop_phase

* at 2 uA
alterparam won = 2u
alterparam lost = 2.2u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_lta_2ua.txt loop_mag loop_phase

* at 1 uA
alterparam won = 1u
alterparam lost = 1.1u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_lta_1ua.txt loop_mag loop_phase

* the winner's input at zero, the others at 2 uA: its M1P carries the 1 uA sink alone
alterparam won = 0
alterparam lost = 2u
reset
ac dec 20 10 1G
let loop_gain = -v(z0) / v(zg0)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_lta_zero.txt loop_mag loop_phase

.endc
.end
