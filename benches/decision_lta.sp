* gopal-argmax decision time in the loser-take-all mode, cell 7 stepping 11 to 9 uA
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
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
iref7 0 ref7 pwl(0 11u 2u 11u 2.01u 9u)

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(vdd) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win_floor)
tran 2n 22u 0 10n
let t_mid = time * 0 + 2.005u
wrdata decision.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor t_mid
.endc
.end
