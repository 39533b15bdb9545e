* gopal-argmax y_boost alone, boost current into y against x
.include $ROOT/build/xschem/bias_tree.spice
.include $ROOT/build/xschem/replica_stack.spice

.param lta = 0
vdd vdd 0 {vdd}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p

* BIAS TREE AND REPLICA STACK
* The floor cell's z is held where its current source stays saturated in both modes.
vltah ltah 0 {lta * vdd}
vwtah wtah 0 {(1 - lta) * vdd}
xbias ibias vbn vbp vcasn ifloor vsnk ltah wtah vdd 0 bias_tree
vfloor ifloor 0 0.9
xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack

* BLOCK
* x is swept; y is held at its level in the winner-take-all array, and CLRL high keeps MCLR off.
vx x 0 0.3
vy y 0 0.8
vclrl clrl 0 {vdd}
xboost x y vmcg vbn wtah clrl vdd 0 y_boost

* LEVEL THAT VMCG SETS
* One cell's MCG and MICG at the same x and y. Where the MCG carries exactly the MICG's
* current, x sits at the level that the replica stack aims VMCG for.
xmcg dmcg vmcg x 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmcg dmcg 0 0.8
xmicg dicg vbp vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
vicg dicg 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  alterparam lta = $mode
  reset
  dc vx 0.1 0.8 0.5m
  let boost = i(vy)
  let mcg = -i(vmcg)
  let ibcg = i(vicg)
  wrdata boost_{$mode}.txt boost mcg ibcg
  destroy all
end
.endc
.end
