* gopal-argmax bias tree alone: each output current against IBIAS times its ratio, in both modes
* Every output drives a copy of the device that it drives in the macro, with the drain held at the
* level that device sees there (settled winner-take-all macro at tt, 10 uA with a 10% lead).

.param lta = 0
vdd vdd 0 {vdd}
vltah ltah 0 {vdd * lta}
vwtah wtah 0 {vdd * (1 - lta)}

* REFERENCE
* The pin current is read through its own zero-volt source, so the source's leakage is left out.
ibias 0 isrc 5u
rbias isrc 0 50Meg
cbias isrc 0 1p
vpin isrc ibias 0

xbias ibias vbn vbp vcasn ifloor vsnk ltah wtah vdd 0 bias_tree

* LOADS
* tail (MTAIL) at x, comparator tail at its pair's sources
vx x 0 0.27
xtail x vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vtail_cmp tail_cmp 0 0.3
xtail_cmp tail_cmp vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IbCG source (MICG) at y
vy y 0 0.75
xicg y vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* floor current (WTA) and ceiling (LTA) at a winner's z
vfloor ifloor 0 1.0
* matched 1 uA sink (MSNK) at a winner's z
vsink z 0 1.0
xsink z vsnk 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input cascode (MN0) at 10 uA, its drain at the mirror diode
vdiode c 0 0.6
xcascode c vcasn pin 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
iin pin 0 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  alterparam lta = $mode
  reset
  op
  let ibias = i(vpin)
  let tail = -i(vx)
  let tail_cmp = -i(vtail_cmp)
  let ibcg = i(vy)
  let floor = i(vfloor)
  let sink = -i(vsink)
  let pin = v(pin)
  wrdata bias_tree_{$mode}.txt ibias tail tail_cmp ibcg floor sink pin
end
.endc
.end
