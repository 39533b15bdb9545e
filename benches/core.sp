* gopal-argmax drawn core alone, each cell leading by 1% at 10 uA
.include $ROOT/build/xschem/bias_tree.spice
.include $ROOT/build/xschem/replica_stack.spice
.include $ROOT/build/xschem/mode_buffer.spice

.param leader = 0 extra = 0
vdd vdd 0 {vdd}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p

* MATCH CURRENTS THROUGH THE ARRAY'S IMPEDANCE
i0 iin0 0 {10u * (1 + 0.01 * (leader == 0))}
i1 iin1 0 {10u * (1 + 0.01 * (leader == 1))}
i2 iin2 0 {10u * (1 + 0.01 * (leader == 2))}
i3 iin3 0 {10u * (1 + 0.01 * (leader == 3))}
i4 iin4 0 {10u * (1 + 0.01 * (leader == 4))}
i5 iin5 0 {10u * (1 + 0.01 * (leader == 5))}
i6 iin6 0 {10u * (1 + 0.01 * (leader == 6))}
i7 iin7 0 {10u * (1 + 0.01 * (leader == 7)) + extra}
rsrc0 iin0 0 5Meg
rsrc1 iin1 0 5Meg
rsrc2 iin2 0 5Meg
rsrc3 iin3 0 5Meg
rsrc4 iin4 0 5Meg
rsrc5 iin5 0 5Meg
rsrc6 iin6 0 5Meg
rsrc7 iin7 0 5Meg

xcore iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 z0 z1 z2 z3 z4 z5 z6 z7
+ x y vmcg vbn vbp vcasn z8 vpark vsnk ltah wtah vdd 0 wta_core
xbias ibias vbn vbp vcasn z8 vsnk ltah wtah vdd 0 bias_tree
xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack
* winner-take-all mode
vmode mode 0 0
xmode mode ltah wtah 0 clrl vdd 0 mode_buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach leader 0 1 2 3 4 5 6 7
  alterparam leader = $leader
  reset
  op
  wrdata core_{$leader}.txt z0 z1 z2 z3 z4 z5 z6 z7 z8
end

* input pin headroom with cell 7 at 20 uA
alterparam extra = 10u
reset
op
let pin7 = v(iin7)
let mn0_drain7 = v(xcore.xmir7.c)
wrdata core_pin_20ua.txt pin7 mn0_drain7
.endc
.end
