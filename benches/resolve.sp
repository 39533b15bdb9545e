* gopal-argmax resolution, each cell in turn leading at 10 uA, in both modes
* In the loser-take-all mode (lta = 1) the leader is the smallest input, 1% below the others, and each
* pin is sunk by the array's nfet_01v8 output mirrored from a reference; the ideal sources are at zero.
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

.param lead = 0.01 leader = 0 lta = 0
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vmode mode 0 {vccd * lta}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture

* MATCH CURRENTS
i0 iin0 0 {(1 - lta) * 10u * (1 + lead * (leader == 0))}
i1 iin1 0 {(1 - lta) * 10u * (1 + lead * (leader == 1))}
i2 iin2 0 {(1 - lta) * 10u * (1 + lead * (leader == 2))}
i3 iin3 0 {(1 - lta) * 10u * (1 + lead * (leader == 3))}
i4 iin4 0 {(1 - lta) * 10u * (1 + lead * (leader == 4))}
i5 iin5 0 {(1 - lta) * 10u * (1 + lead * (leader == 5))}
i6 iin6 0 {(1 - lta) * 10u * (1 + lead * (leader == 6))}
i7 iin7 0 {(1 - lta) * 10u * (1 + lead * (leader == 7))}
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 {lta * 10u * (1 - lead * (leader == 0))}
iref1 0 ref1 {lta * 10u * (1 - lead * (leader == 1))}
iref2 0 ref2 {lta * 10u * (1 - lead * (leader == 2))}
iref3 0 ref3 {lta * 10u * (1 - lead * (leader == 3))}
iref4 0 ref4 {lta * 10u * (1 - lead * (leader == 4))}
iref5 0 ref5 {lta * 10u * (1 - lead * (leader == 5))}
iref6 0 ref6 {lta * 10u * (1 - lead * (leader == 6))}
iref7 0 ref7 {lta * 10u * (1 - lead * (leader == 7))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach leader 0 1 2 3 4 5 6 7
  alterparam lead = 0.01
  alterparam leader = $leader
  reset
  op
  let vth = v(xfix.xdut.vth)
  let x = v(xfix.xdut.x)
  let y = v(xfix.xdut.y)
  let vmcg = v(xfix.xdut.vmcg)
  let vcasn = v(xfix.xdut.vcasn)
  let pin7 = v(iin7)
  let z0 = v(xfix.xdut.z0)
  let z1 = v(xfix.xdut.z1)
  let z2 = v(xfix.xdut.z2)
  let z3 = v(xfix.xdut.z3)
  let z4 = v(xfix.xdut.z4)
  let z5 = v(xfix.xdut.z5)
  let z6 = v(xfix.xdut.z6)
  let z7 = v(xfix.xdut.z7)
  let z8 = v(xfix.xdut.z8)
  wrdata resolve_1pct_{$leader}.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor vth x y vmcg vcasn pin7 z0 z1 z2 z3 z4 z5 z6 z7 z8
end
foreach leader 0 1 2 3 4 5 6 7
  alterparam lead = 0.005
  alterparam leader = $leader
  reset
  op
  let vth = v(xfix.xdut.vth)
  let x = v(xfix.xdut.x)
  let y = v(xfix.xdut.y)
  let vmcg = v(xfix.xdut.vmcg)
  let vcasn = v(xfix.xdut.vcasn)
  let pin7 = v(iin7)
  let z0 = v(xfix.xdut.z0)
  let z1 = v(xfix.xdut.z1)
  let z2 = v(xfix.xdut.z2)
  let z3 = v(xfix.xdut.z3)
  let z4 = v(xfix.xdut.z4)
  let z5 = v(xfix.xdut.z5)
  let z6 = v(xfix.xdut.z6)
  let z7 = v(xfix.xdut.z7)
  let z8 = v(xfix.xdut.z8)
  wrdata resolve_0p5pct_{$leader}.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor vth x y vmcg vcasn pin7 z0 z1 z2 z3 z4 z5 z6 z7 z8
end

foreach leader 0 1 2 3 4 5 6 7
  alterparam lead = 0.01
  alterparam lta = 1
  alterparam leader = $leader
  reset
  op
  let vth = v(xfix.xdut.vth)
  let x = v(xfix.xdut.x)
  let y = v(xfix.xdut.y)
  let vmcg = v(xfix.xdut.vmcg)
  let vcasn = v(xfix.xdut.vcasn)
  let pin7 = v(iin7)
  let z0 = v(xfix.xdut.z0)
  let z1 = v(xfix.xdut.z1)
  let z2 = v(xfix.xdut.z2)
  let z3 = v(xfix.xdut.z3)
  let z4 = v(xfix.xdut.z4)
  let z5 = v(xfix.xdut.z5)
  let z6 = v(xfix.xdut.z6)
  let z7 = v(xfix.xdut.z7)
  let z8 = v(xfix.xdut.z8)
  wrdata resolve_lta_1pct_{$leader}.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor vth x y vmcg vcasn pin7 z0 z1 z2 z3 z4 z5 z6 z7 z8
end

.endc
.end
