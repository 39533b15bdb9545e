* gopal-argmax cell-to-cell offset in both modes on one mismatch draw, cells 3 and 4 swept against each other
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
* ltactl is 0 in the winner-take-all mode and 1 in the loser-take-all mode. It is a node, not a
* parameter, so that the change of mode needs no second reading of the netlist (about 30 s on the
* extracted core with its mismatch).
vctl ltactl 0 0
bmode mode 0 v = {vccd} * v(ltactl)
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture

* MATCH CURRENTS
* The lead of cell 3 over cell 4 in percent is the voltage of node lead, split evenly about 10 uA.
* In the loser-take-all mode cell 3 is the smaller by that lead, the other six sit 10% above
* 10 uA, and each pin is sunk by the array's nfet_01v8 output, drawn large so that the bench adds
* little mismatch of its own.
vlead lead 0 0
b0 iin0 0 i = (1 - v(ltactl)) * 9u
b1 iin1 0 i = (1 - v(ltactl)) * 9u
b2 iin2 0 i = (1 - v(ltactl)) * 9u
b3 iin3 0 i = (1 - v(ltactl)) * 10u * (1 + v(lead) / 200)
b4 iin4 0 i = (1 - v(ltactl)) * 10u * (1 - v(lead) / 200)
b5 iin5 0 i = (1 - v(ltactl)) * 9u
b6 iin6 0 i = (1 - v(ltactl)) * 9u
b7 iin7 0 i = (1 - v(ltactl)) * 9u
xsink0 iin0 ref0 0 array_sink w=400 l=20
xsink1 iin1 ref1 0 array_sink w=400 l=20
xsink2 iin2 ref2 0 array_sink w=400 l=20
xsink3 iin3 ref3 0 array_sink w=400 l=20
xsink4 iin4 ref4 0 array_sink w=400 l=20
xsink5 iin5 ref5 0 array_sink w=400 l=20
xsink6 iin6 ref6 0 array_sink w=400 l=20
xsink7 iin7 ref7 0 array_sink w=400 l=20
bref0 0 ref0 i = v(ltactl) * 11u
bref1 0 ref1 i = v(ltactl) * 11u
bref2 0 ref2 i = v(ltactl) * 11u
bref3 0 ref3 i = v(ltactl) * 10u * (1 - v(lead) / 200)
bref4 0 ref4 i = v(ltactl) * 10u * (1 + v(lead) / 200)
bref5 0 ref5 i = v(ltactl) * 11u
bref6 0 ref6 i = v(ltactl) * 11u
bref7 0 ref7 i = v(ltactl) * 11u

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(lead) v(xfix.xdut.z3) v(xfix.xdut.z4)

* SEARCH BY OPERATING POINTS, EACH MODE ON THE SAME MISMATCH DRAW
* z3 - z4 rises with the lead in both modes and is near linear within a few tenths of a percent of
* its crossing. Six halvings of -8 to 8 percent leave a bracket of 0.25 percent, and the operating
* points at its two ends are written, so the crossing is interpolated between them; a crossing
* outside -8 to 8 leaves none. An end that the halving never reached is solved once more. Ten
* halvings moved the crossing by under 0.0003 percent in both modes (one sample, extracted core).
foreach ltamode 0 1
  alter vctl dc = $ltamode
  set lo = -8
  set hi = 8
  set lo_known = 0
  set hi_known = 0
  repeat 6
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter vlead dc = $mid
    op
    let difference = v(xfix.xdut.z3) - v(xfix.xdut.z4)
    let z3_now = v(xfix.xdut.z3)
    let z4_now = v(xfix.xdut.z4)
    if difference > 0
      set hi = "$mid"
      set hi_z3 = "$&z3_now"
      set hi_z4 = "$&z4_now"
      set hi_known = 1
    else
      set lo = "$mid"
      set lo_z3 = "$&z3_now"
      set lo_z4 = "$&z4_now"
      set lo_known = 1
    end
  end
  if $lo_known = 0
    alter vlead dc = $lo
    op
    let z3_now = v(xfix.xdut.z3)
    let z4_now = v(xfix.xdut.z4)
    set lo_z3 = "$&z3_now"
    set lo_z4 = "$&z4_now"
  end
  if $hi_known = 0
    alter vlead dc = $hi
    op
    let z3_now = v(xfix.xdut.z3)
    let z4_now = v(xfix.xdut.z4)
    set hi_z3 = "$&z3_now"
    set hi_z4 = "$&z4_now"
  end
  setplot new
  let lead_pct = vector(2)
  let z3 = vector(2)
  let z4 = vector(2)
  let lead_pct[0] = $lo
  let lead_pct[1] = $hi
  let z3[0] = $lo_z3
  let z3[1] = $hi_z3
  let z4[0] = $lo_z4
  let z4[1] = $hi_z4
  if $ltamode = 0
    wrdata offset.txt lead_pct z3 z4
  else
    wrdata offset_lta.txt lead_pct z3 z4
  end
end
.endc
.end
