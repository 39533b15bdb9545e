* gopal-argmax drawn macro alone, each cell in turn leading by 1% at 10 uA, in both modes
* In the loser-take-all mode the leader is the smallest input, and each pin is sunk by the array's
* nfet_01v8 output mirrored from a reference, as in the resolve bench.
.include $ROOT/benches/fixture.spice

.param leader = 0 lta = 0
vdd vdd 0 {vdd}
vmode mode 0 {vccd * lta}
ibias 0 ibias 5u
rbias ibias 0 50Meg

xdut iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 ibias mode 0
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor vdd 0 wta_macro

* MATCH CURRENTS THROUGH THE ARRAY'S IMPEDANCE
i0 iin0 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 0))}
i1 iin1 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 1))}
i2 iin2 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 2))}
i3 iin3 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 3))}
i4 iin4 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 4))}
i5 iin5 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 5))}
i6 iin6 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 6))}
i7 iin7 0 {(1 - lta) * 10u * (1 + 0.01 * (leader == 7))}
rsrc0 iin0 0 5Meg
rsrc1 iin1 0 5Meg
rsrc2 iin2 0 5Meg
rsrc3 iin3 0 5Meg
rsrc4 iin4 0 5Meg
rsrc5 iin5 0 5Meg
rsrc6 iin6 0 5Meg
rsrc7 iin7 0 5Meg
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 {lta * 10u * (1 - 0.01 * (leader == 0))}
iref1 0 ref1 {lta * 10u * (1 - 0.01 * (leader == 1))}
iref2 0 ref2 {lta * 10u * (1 - 0.01 * (leader == 2))}
iref3 0 ref3 {lta * 10u * (1 - 0.01 * (leader == 3))}
iref4 0 ref4 {lta * 10u * (1 - 0.01 * (leader == 4))}
iref5 0 ref5 {lta * 10u * (1 - 0.01 * (leader == 5))}
iref6 0 ref6 {lta * 10u * (1 - 0.01 * (leader == 6))}
iref7 0 ref7 {lta * 10u * (1 - 0.01 * (leader == 7))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lta 0 1
  foreach leader 0 1 2 3 4 5 6 7
    alterparam lta = $lta
    alterparam leader = $leader
    reset
    op
    let vth = v(xdut.vth)
    let z0 = v(xdut.z0)
    let z1 = v(xdut.z1)
    let z2 = v(xdut.z2)
    let z3 = v(xdut.z3)
    let z4 = v(xdut.z4)
    let z5 = v(xdut.z5)
    let z6 = v(xdut.z6)
    let z7 = v(xdut.z7)
    let z8 = v(xdut.z8)
    wrdata macro_{$lta}_{$leader}.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor vth z0 z1 z2 z3 z4 z5 z6 z7 z8
  end
end
.endc
.end
