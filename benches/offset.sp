* gopal-argmax cell-to-cell offset, cells 3 and 4 swept against each other
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor vdd vccd 0 fixture

* MATCH CURRENTS
* The lead of cell 3 over cell 4 in percent is the voltage of node lead, split evenly about 10 uA.
vlead lead 0 0
i0 iin0 0 9u
i1 iin1 0 9u
i2 iin2 0 9u
b3 iin3 0 i = 10u * (1 + v(lead) / 200)
b4 iin4 0 i = 10u * (1 - v(lead) / 200)
i5 iin5 0 9u
i6 iin6 0 9u
i7 iin7 0 9u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lead) v(xfix.xdut.z3) v(xfix.xdut.z4)

* COARSE SWEEP, THEN A FINE ONE AROUND ITS CROSSING
dc vlead -8 8 0.5
meas dc coarse when v(xfix.xdut.z3)=v(xfix.xdut.z4)
let low = coarse - 0.5
let high = coarse + 0.5
dc vlead $&low $&high 0.025
let lead_pct = v(lead)
let z3 = v(xfix.xdut.z3)
let z4 = v(xfix.xdut.z4)
wrdata offset.txt lead_pct z3 z4
.endc
.end
