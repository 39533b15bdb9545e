* gopal-argmax comparator alone, trip offset against VTH and delay
.include $ROOT/build/xschem/bias_tree.spice
.include $ROOT/build/xschem/replica_stack.spice
.include $ROOT/build/xschem/mode_buffer.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
ibias 0 ibias 5u
rbias ibias 0 50Meg
cbias ibias 0 1p

* BIAS AND VTH AS IN THE MACRO
xbias ibias vbn vbp vcasn floor vsnk ltah wtah vdd 0 bias_tree
vfloor floor 0 0.1
xreplica vmcg vth vpark vbn vbp vdd 0 replica_stack
* winner-take-all mode
vmode mode 0 0
xmode mode ltah wtah 0 clrl vdd 0 mode_buffer

* COMPARATOR AND ITS FLOP
xdut inp vth vbn out vdd 0 comparator
xload 0 out 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1
vinp inp 0 dc 0 pwl(0 0 1 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRIP POINT
op
let threshold = v(vth)
let sweep_from = threshold - 0.05
let sweep_to = threshold + 0.05
dc vinp $&sweep_from $&sweep_to 0.1m
let half = v(vdd) / 2
let vth_level = v(vth)
wrdata comparator_trip.txt out half vth_level
setplot op1

* STEPS
* INP starts 100 mV under VTH, steps to 40 mV over it at 1 us and back at 4 us, 10 ns edges.
let underdrive = 0.1
let overdrive = 0.04
let low = threshold - underdrive
let high = threshold + overdrive
alter @vinp[pwl] = [ 0 $&low 1u $&low 1.01u $&high 4u $&high 4.01u $&low 7u $&low ]
save v(inp) v(out) v(vdd) v(vth)
tran 1n 7u 0 5n
let half = v(vdd) / 2
let t_rise = time * 0 + 1.005u
let t_fall = time * 0 + 4.005u
wrdata comparator_step.txt inp out half vth t_rise t_fall
.endc
.end
