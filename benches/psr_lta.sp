* gopal-argmax supply square in the loser-take-all mode, cell 7 the smallest by 2 percent
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

* SUPPLY SQUARE
* 100 mV peak to peak at 20 MHz with 1 ns edges, both extremes kept inside 1.5 to 1.98 V.
.param vlow = {min(max(vdd - 0.05, 1.5), 1.88)}
vdd vdd 0 pulse({vlow} {vlow + 0.1} 2u 1n 1n 24n 50n)
vccd vccd 0 {vccd}
vmode mode 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture

* MATCH CURRENTS
* Each pin is sunk by the array's nfet_01v8 output, mirrored from its reference.
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 10u
iref1 0 ref1 10u
iref2 0 ref2 10u
iref3 0 ref3 10u
iref4 0 ref4 10u
iref5 0 ref5 10u
iref6 0 ref6 10u
iref7 0 ref7 9.8u

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(vdd) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win_floor)
tran 0.5n 7.2u 0 0.5n
let t_square = time * 0 + 2u
wrdata psr.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor t_square
.endc
.end
