* gopal-argmax comparator threshold and delay for the macro model
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p
xbias ibias vbn vbp vcasn floor vsnk ltah wtah vdd 0 bias_tree
vfloor floor 0 0.1
xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack
* winner-take-all mode
vmode mode 0 0
xmode mode ltah wtah 0 clrl vdd 0 mode_buffer
xcmp z vth vbn win vdd 0 comparator
xload 0 win 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1

* The input is a ramp across VTH, rising then falling, so the delay is read at the slopes that z
* takes in a decision.
vz z 0 dc 0 pwl(0 0 1 0)

.control
set wr_singlescale
set wr_vecnames

* TRIP POINT
op
let threshold = v(vth)
let sweep_from = threshold - 0.02
let sweep_to = threshold + 0.02
dc vz $&sweep_from $&sweep_to 0.1m
let half = v(vdd) / 2
let vth_level = v(vth)
wrdata comparator_trip.txt v(win) half vth_level
setplot op1

* DELAY AT EACH SLOPE
foreach slope 0.02 0.05 0.1 0.2 0.5 1 2
  let swing = 0.15
  let ramp = swing / ($slope * 1e6)
  let low = threshold - swing
  let high = threshold + swing
  let t1 = 0.5e-6
  let t2 = t1 + 2 * ramp
  let t3 = t2 + 1e-6
  let t4 = t3 + 2 * ramp
  let step = t4 / 2000
  alter @vz[pwl] = [ 0 $&low $&t1 $&low $&t2 $&high $&t3 $&high $&t4 $&low ]
  tran $&step $&t4
  let half = v(vdd) / 2
  let vth_level = v(vth)
  wrdata comparator_{$slope}.txt v(z) v(win) half vth_level
  setplot op1
end
.endc
.end
