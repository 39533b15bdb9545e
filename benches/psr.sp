* gopal-argmax supply square, cell 7 leading by 2 percent
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

* SUPPLY SQUARE
* 100 mV peak to peak at 20 MHz with 1 ns edges, both extremes kept inside 1.5 to 1.98 V.
.param vlow = {min(max(vdd - 0.05, 1.5), 1.88)}
vdd vdd 0 pulse({vlow} {vlow + 0.1} 2u 1n 1n 24n 50n)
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
i7 iin7 0 10.2u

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
