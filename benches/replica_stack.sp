* gopal-argmax replica stack alone: VMCG - x and VTH - x against a core cell biased the same way
* Two core cells have x held at the replica's, and a servo finds the gate voltage at which MCG takes
* its own IbCG and M2 carries 4 uA, the current density of M37 at 1 uA.
.include $ROOT/build/xschem/bias_tree.spice
.include $ROOT/build/xschem/wta_cell.spice

.param lta = 0
vdd vdd 0 {vdd}
vltah ltah 0 {vdd * lta}
vwtah wtah 0 {vdd * (1 - lta)}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p
xbias ibias vbn vbp vcasn ifloor vsnk ltah wtah vdd 0 bias_tree
vfloor ifloor 0 1.0

xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack

* MCG
* x at the replica's, y held at 0.75 V, and VMCG moved until MCG takes exactly what MICG gives
ex_mcg x_mcg 0 xreplica.x_replica 0 1
vy_mcg y_mcg 0 0.75
vz_mcg z_mcg 0 1.0
bvmcg vmcg_cell 0 v = v(vmcg) + 1e9 * i(vy_mcg)
xmcg z_mcg z_mcg x_mcg y_mcg vmcg_cell vbn vbp vpark vsnk ltah wtah vdd 0 wta_cell

* M2
* tail and MCG off, so x carries M2 alone, and the gate moved until M2 carries 4 uA
ex_m2 x_hold 0 xreplica.x_replica 0 1
vx_m2 x_m2 x_hold 0
vy_m2 y_m2 0 0.75
vz_m2 z_m2 0 1.0
bzg zg_m2 0 v = v(vth) + 1e8 * (4u - i(vx_m2))
xm2 z_m2 zg_m2 x_m2 y_m2 0 0 vbp vpark vsnk ltah wtah vdd 0 wta_cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  alterparam lta = $mode
  reset
  op
  let x_replica = v(xreplica.x_replica)
  let vmcg_replica = v(vmcg)
  let vmcg_cell = v(vmcg_cell)
  let mcg_residual = i(vy_mcg)
  let vth_replica = v(vth)
  let vth_cell = v(zg_m2)
  let m2_current = i(vx_m2)
  wrdata replica_stack_{$mode}.txt x_replica vmcg_replica vmcg_cell mcg_residual vth_replica vth_cell m2_current
end
.endc
.end
