* gopal-argmax cell-to-cell offset in both modes on one mismatch draw, cells 3 and 4 swept against each other
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
.param lta = 0
vmode mode 0 {vccd * lta}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode vdd vccd 0 fixture

* MATCH CURRENTS
* The lead of cell 3 over cell 4 in percent is the voltage of node lead, split evenly about 10 uA.
* In the loser-take-all mode (lta = 1) cell 3 is the smaller by that lead, the other six sit 10% above
* 10 uA, and each pin is sunk by the array's nfet_01v8 output, drawn large so that the bench adds
* little mismatch of its own.
vlead lead 0 0
i0 iin0 0 {(1 - lta) * 9u}
i1 iin1 0 {(1 - lta) * 9u}
i2 iin2 0 {(1 - lta) * 9u}
b3 iin3 0 i = (1 - lta) * 10u * (1 + v(lead) / 200)
b4 iin4 0 i = (1 - lta) * 10u * (1 - v(lead) / 200)
i5 iin5 0 {(1 - lta) * 9u}
i6 iin6 0 {(1 - lta) * 9u}
i7 iin7 0 {(1 - lta) * 9u}
xsink0 iin0 ref0 0 array_sink w=400 l=20
xsink1 iin1 ref1 0 array_sink w=400 l=20
xsink2 iin2 ref2 0 array_sink w=400 l=20
xsink3 iin3 ref3 0 array_sink w=400 l=20
xsink4 iin4 ref4 0 array_sink w=400 l=20
xsink5 iin5 ref5 0 array_sink w=400 l=20
xsink6 iin6 ref6 0 array_sink w=400 l=20
xsink7 iin7 ref7 0 array_sink w=400 l=20
iref0 0 ref0 {lta * 11u}
iref1 0 ref1 {lta * 11u}
iref2 0 ref2 {lta * 11u}
bref3 0 ref3 i = lta * 10u * (1 - v(lead) / 200)
bref4 0 ref4 i = lta * 10u * (1 + v(lead) / 200)
iref5 0 ref5 {lta * 11u}
iref6 0 ref6 {lta * 11u}
iref7 0 ref7 {lta * 11u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lead) v(xfix.xdut.z3) v(xfix.xdut.z4)

* SEARCH BY OPERATING POINTS
* z3 - z4 rises with the lead in both modes. Ten halvings of -8 to 8 percent leave a bracket of
* 0.016 percent, whose two ends are written for the crossing; a crossing outside it leaves none.
set lo = -8
set hi = 8
repeat 10
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vlead dc = $mid
  op
  let difference = v(xfix.xdut.z3) - v(xfix.xdut.z4)
  if difference > 0
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let step = $hi - $lo
dc vlead $lo $hi $&step
let lead_pct = v(lead)
let z3 = v(xfix.xdut.z3)
let z4 = v(xfix.xdut.z4)
wrdata offset.txt lead_pct z3 z4

* LOSER-TAKE-ALL, SAME MISMATCH DRAW
alterparam lta = 1
reset
set lo = -8
set hi = 8
repeat 10
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vlead dc = $mid
  op
  let difference = v(xfix.xdut.z3) - v(xfix.xdut.z4)
  if difference > 0
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let step = $hi - $lo
dc vlead $lo $hi $&step
let lead_pct = v(lead)
let z3 = v(xfix.xdut.z3)
let z4 = v(xfix.xdut.z4)
wrdata offset_lta.txt lead_pct z3 z4
.endc
.end
