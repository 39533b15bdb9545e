* gopal-argmax bias current in both modes: cell 0 at 11 uA and the others at 10 uA, then in the
* loser-take-all mode cell 0 at 9 uA and the others at 10 uA
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
.param lta = 0
vmode mode 0 {vccd * lta}
xfix pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture

* MATCH CURRENTS
* Each pin current is read through its own zero-volt source, so the 5 Mohm source leakage counts as input.
vpin0 pin0 iin0 0
vpin1 pin1 iin1 0
vpin2 pin2 iin2 0
vpin3 pin3 iin3 0
vpin4 pin4 iin4 0
vpin5 pin5 iin5 0
vpin6 pin6 iin6 0
vpin7 pin7 iin7 0
* In LTA the array's nfet_01v8 output sinks each pin, mirrored from its reference.
i0 iin0 0 {(1 - lta) * 11u}
i1 iin1 0 {(1 - lta) * 10u}
i2 iin2 0 {(1 - lta) * 10u}
i3 iin3 0 {(1 - lta) * 10u}
i4 iin4 0 {(1 - lta) * 10u}
i5 iin5 0 {(1 - lta) * 10u}
i6 iin6 0 {(1 - lta) * 10u}
i7 iin7 0 {(1 - lta) * 10u}
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 {lta * 9u}
iref1 0 ref1 {lta * 10u}
iref2 0 ref2 {lta * 10u}
iref3 0 ref3 {lta * 10u}
iref4 0 ref4 {lta * 10u}
iref5 0 ref5 {lta * 10u}
iref6 0 ref6 {lta * 10u}
iref7 0 ref7 {lta * 10u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7)
tran 20n 15u 0 50n
let i_vdd = i(vdd)
let i_pin0 = i(vpin0)
let i_pin1 = i(vpin1)
let i_pin2 = i(vpin2)
let i_pin3 = i(vpin3)
let i_pin4 = i(vpin4)
let i_pin5 = i(vpin5)
let i_pin6 = i(vpin6)
let i_pin7 = i(vpin7)
let t_from = time * 0 + 4u
let t_to = time * 0 + 15u
wrdata bias.txt i_vdd i_pin0 i_pin1 i_pin2 i_pin3 i_pin4 i_pin5 i_pin6 i_pin7 t_from t_to

* LOSER-TAKE-ALL
alterparam lta = 1
reset
tran 20n 15u 0 50n
let i_vdd = i(vdd)
let i_pin0 = i(vpin0)
let i_pin1 = i(vpin1)
let i_pin2 = i(vpin2)
let i_pin3 = i(vpin3)
let i_pin4 = i(vpin4)
let i_pin5 = i(vpin5)
let i_pin6 = i(vpin6)
let i_pin7 = i(vpin7)
let t_from = time * 0 + 4u
let t_to = time * 0 + 15u
wrdata bias_lta.txt i_vdd i_pin0 i_pin1 i_pin2 i_pin3 i_pin4 i_pin5 i_pin6 i_pin7 t_from t_to
.endc
.end
