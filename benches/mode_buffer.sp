* gopal-argmax mode buffer alone, output levels and delay into the switch gates
.param vhigh = 1.6

vdd vdd 0 {vdd}

* MODE AND CLEAR FROM THE LOGIC
* Each input rises and falls once, with the 1 ns edges of a VCCD-level standard cell.
vmode mode 0 pwl(0 0 100n 0 101n {vhigh} 600n {vhigh} 601n 0)
vclear clear 0 pwl(0 0 300n 0 301n {vhigh} 800n {vhigh} 801n 0)

xbuffer mode ltah wtah clear clrl vdd 0 mode_buffer

* SWITCH GATES
* Charge drawn from ideal drivers at tt, 1.8 V, by the drawn core, the bias tree and y_boost
* was 0.77 pF on LTAH, 0.90 pF on WTAH and 10 fF on CLRL. The loads add about a third for the
* wiring between the blocks.
cltah ltah 0 1.0p
cwtah wtah 0 1.2p
cclrl clrl 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(mode) v(clear) v(ltah) v(wtah) v(clrl) v(vdd)
foreach level 1.6 1.95
  alterparam vhigh = $level
  reset
  tran 0.05n 1000n 0 0.2n
  let high = $level
  wrdata mode_buffer_{$level}.txt mode clear ltah wtah clrl vdd high
  destroy all
end
.endc
.end
