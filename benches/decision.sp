* gopal-argmax decision time, cell 7 stepping 9 to 11 uA
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor 0 0 vdd vccd 0 fixture

* MATCH CURRENTS
i0 iin0 0 10u
i1 iin1 0 10u
i2 iin2 0 10u
i3 iin3 0 10u
i4 iin4 0 10u
i5 iin5 0 10u
i6 iin6 0 10u
i7 iin7 0 pwl(0 9u 2u 9u 2.01u 11u)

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
