* gopal-argmax block runs for the macro model
.include @HEADER@
.include @NETLIST@

* The blocks are wired as in wta_macro, with x, y and every z brought out so that they can be held.
* Each holding source sits behind a resistor that is 1 Tohm while the macro runs free and 1 ohm
* while it holds.
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p

xcore iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 z0 z1 z2 z3 z4 z5 z6 z7
+ x y vmcg vbn vbp vcasn z8 vpark vsnk ltah wtah vdd 0 wta_core
xbias ibias vbn vbp vcasn floor vsnk ltah wtah vdd 0 bias_tree
vfloor floor z8 0
xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack
xboost x y vmcg vbn wtah clrl vdd 0 y_boost
* winner-take-all mode
vmode mode 0 0
xmode mode ltah wtah 0 clrl vdd 0 mode_buffer

* COMPARATORS WITH ONE FLOP INPUT EACH
xcmp0 z0 vth vbn win0 vdd 0 comparator
xcmp1 z1 vth vbn win1 vdd 0 comparator
xcmp2 z2 vth vbn win2 vdd 0 comparator
xcmp3 z3 vth vbn win3 vdd 0 comparator
xcmp4 z4 vth vbn win4 vdd 0 comparator
xcmp5 z5 vth vbn win5 vdd 0 comparator
xcmp6 z6 vth vbn win6 vdd 0 comparator
xcmp7 z7 vth vbn win7 vdd 0 comparator
xcmp8 z8 vth vbn win_floor vdd 0 comparator
xload0 0 win0 0 0 vccd vccd q0 sky130_fd_sc_hd__dfxtp_1
xload1 0 win1 0 0 vccd vccd q1 sky130_fd_sc_hd__dfxtp_1
xload2 0 win2 0 0 vccd vccd q2 sky130_fd_sc_hd__dfxtp_1
xload3 0 win3 0 0 vccd vccd q3 sky130_fd_sc_hd__dfxtp_1
xload4 0 win4 0 0 vccd vccd q4 sky130_fd_sc_hd__dfxtp_1
xload5 0 win5 0 0 vccd vccd q5 sky130_fd_sc_hd__dfxtp_1
xload6 0 win6 0 0 vccd vccd q6 sky130_fd_sc_hd__dfxtp_1
xload7 0 win7 0 0 vccd vccd q7 sky130_fd_sc_hd__dfxtp_1
xload8 0 win_floor 0 0 vccd vccd q8 sky130_fd_sc_hd__dfxtp_1

* MATCH CURRENTS THROUGH THE ARRAY'S IMPEDANCE
i0 iin0 0 10u
i1 iin1 0 10u
i2 iin2 0 10u
i3 iin3 0 10u
i4 iin4 0 10u
i5 iin5 0 10u
i6 iin6 0 10u
i7 iin7 0 10u
rsrc0 iin0 0 5Meg
csrc0 iin0 0 0.5p
rsrc1 iin1 0 5Meg
csrc1 iin1 0 0.5p
rsrc2 iin2 0 5Meg
csrc2 iin2 0 0.5p
rsrc3 iin3 0 5Meg
csrc3 iin3 0 0.5p
rsrc4 iin4 0 5Meg
csrc4 iin4 0 0.5p
rsrc5 iin5 0 5Meg
csrc5 iin5 0 0.5p
rsrc6 iin6 0 5Meg
csrc6 iin6 0 0.5p
rsrc7 iin7 0 5Meg
csrc7 iin7 0 0.5p

* HOLDING SOURCES
vhx hx xstep dc 0 ac 0
* x steps up 150 mV at 1 us in the transient at the end, for the lag of y_boost
vxstep xstep 0 dc 0 pwl(0 0 1u 0 1.002u 0.15)
rhx hx x 1e12
vhy hy 0 dc 0 ac 0
rhy hy y 1e12
vhz0 hz0 0 dc 0 ac 0
rhz0 hz0 z0 1e12
vhz1 hz1 0 dc 0 ac 0
rhz1 hz1 z1 1e12
vhz2 hz2 0 dc 0 ac 0
rhz2 hz2 z2 1e12
vhz3 hz3 0 dc 0 ac 0
rhz3 hz3 z3 1e12
vhz4 hz4 0 dc 0 ac 0
rhz4 hz4 z4 1e12
vhz5 hz5 0 dc 0 ac 0
rhz5 hz5 z5 1e12
vhz6 hz6 0 dc 0 ac 0
rhz6 hz6 z6 1e12
vhz7 hz7 0 dc 0 ac 0
rhz7 hz7 z7 1e12
vhz8 hz8 0 dc 0 ac 0
rhz8 hz8 z8 1e12

.control
set wr_singlescale
set wr_vecnames

* LONE WINNER AT THREE LEVELS, CELL 7 LEADING BY 1%
foreach level 2e-6 10e-6 20e-6
  alter i0 = $level
  alter i1 = $level
  alter i2 = $level
  alter i3 = $level
  alter i4 = $level
  alter i5 = $level
  alter i6 = $level
  let lead = 1.01 * $level
  alter i7 = $&lead
  op
  let level = $level
  let z_floor = v(z8)
  let i_floor = i(vfloor)
  wrdata lone_winner_{$level}.txt level z0 z7 z_floor x y vth i_floor
end

* SEVEN-WAY TIE, CELL 7 BELOW IT BY 10%
alter i0 = 10e-6
alter i1 = 10e-6
alter i2 = 10e-6
alter i3 = 10e-6
alter i4 = 10e-6
alter i5 = 10e-6
alter i6 = 10e-6
alter i7 = 9e-6
op
wrdata tie.txt z0 z6 z7 x y vth

* CAPACITANCES AT 10 uA
* Every z, x and y is held at its own operating point, and one node at a time is moved.
alter i7 = 10.1e-6
op
let hold_x = v(x)
let hold_y = v(y)
let hold_z0 = v(z0)
let hold_z1 = v(z1)
let hold_z2 = v(z2)
let hold_z3 = v(z3)
let hold_z4 = v(z4)
let hold_z5 = v(z5)
let hold_z6 = v(z6)
let hold_z7 = v(z7)
let hold_z8 = v(z8)
let sweep_from = hold_x - 0.2
let sweep_to = hold_x + 0.3
set sweep_from = $&sweep_from
set sweep_to = $&sweep_to
set x_level = $&hold_x
alter vhx dc = $&hold_x
alter vhy dc = $&hold_y
alter vhz0 dc = $&hold_z0
alter vhz1 dc = $&hold_z1
alter vhz2 dc = $&hold_z2
alter vhz3 dc = $&hold_z3
alter vhz4 dc = $&hold_z4
alter vhz5 dc = $&hold_z5
alter vhz6 dc = $&hold_z6
alter vhz7 dc = $&hold_z7
alter vhz8 dc = $&hold_z8
alter rhx = 1
alter rhy = 1
alter rhz0 = 1
alter rhz1 = 1
alter rhz2 = 1
alter rhz3 = 1
alter rhz4 = 1
alter rhz5 = 1
alter rhz6 = 1
alter rhz7 = 1
alter rhz8 = 1
alter vhz0 ac = 1
foreach frequency 10k 1Meg
  ac lin 1 $frequency $frequency
  let y_zz = -i(vhz0)
  let y_yz = -i(vhy)
  wrdata z_moved_{$frequency}.txt real(y_zz) imag(y_zz) real(y_yz) imag(y_yz)
end
alter vhz0 ac = 0
alter vhy ac = 1
ac lin 1 10k 10k
let y_yy = -i(vhy)
wrdata y_moved.txt real(y_yy) imag(y_yy)
alter vhy ac = 0

* CURRENT INTO Y AGAINST X
* Every input is off, so every z sits low and the followers are off, while y is held at its level
* at 10 uA.
alter rhz0 = 1e12
alter rhz1 = 1e12
alter rhz2 = 1e12
alter rhz3 = 1e12
alter rhz4 = 1e12
alter rhz5 = 1e12
alter rhz6 = 1e12
alter rhz7 = 1e12
alter rhz8 = 1e12
alter i0 = 0
alter i1 = 0
alter i2 = 0
alter i3 = 0
alter i4 = 0
alter i5 = 0
alter i6 = 0
alter i7 = 0
dc vhx $sweep_from $sweep_to 2m
let into_y = i(vhy)
let into_x = -i(vhx)
wrdata y_current.txt into_y into_x z0

* Y_BOOST'S LAG
* x, held at its level at 10 uA with every input off, steps up by 150 mV, and y_boost's current
* into the held y follows.
alter vhx dc = $x_level
* CXY joins the held x to the held y, and trapezoidal integration rings on its current for
* 0.3 us after x's 2 ns edge, so this run integrates by Gear.
option method=gear
tran 2n 3u
option method=trap
let into_y = i(vhy)
wrdata boost_step.txt into_y
.endc
.end
