* gopal-argmax resolution, each cell in turn leading at 10 uA
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

.param lead = 0.01 leader = 0
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor vdd vccd 0 fixture

* MATCH CURRENTS
i0 iin0 0 {10u * (1 + lead * (leader == 0))}
i1 iin1 0 {10u * (1 + lead * (leader == 1))}
i2 iin2 0 {10u * (1 + lead * (leader == 2))}
i3 iin3 0 {10u * (1 + lead * (leader == 3))}
i4 iin4 0 {10u * (1 + lead * (leader == 4))}
i5 iin5 0 {10u * (1 + lead * (leader == 5))}
i6 iin6 0 {10u * (1 + lead * (leader == 6))}
i7 iin7 0 {10u * (1 + lead * (leader == 7))}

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

.endc
.end
