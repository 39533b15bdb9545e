* gopal-argmax whole macro with its logic: power-up, then one decision a slot
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 5.0u {vdd})
vccd vccd 0 pwl(0 0 5.0u {vccd})
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor vdd vccd 0 fixture

* MATCH CURRENTS
* slot 0: cell 0 leads by 20 percent
* slot 1: cell 1 leads by 20 percent
* slot 2: cell 2 leads by 20 percent
* slot 3: cell 3 leads by 20 percent
* slot 4: cell 4 leads by 20 percent
* slot 5: cell 5 leads by 20 percent
* slot 6: cell 6 leads by 20 percent
* slot 7: cell 7 leads by 20 percent
* slot 8: cells 2 and 5 tie at 12 uA
* slot 9: no input
* slot 10: eight-way tie at 10 uA
i0 iin0 0 pwl(0u 1.2e-05 21u 1.2e-05 21.1u 1e-05 32u 1e-05 32.1u 1e-05 43u 1e-05 43.1u 1e-05 54u 1e-05 54.1u 1e-05 65u 1e-05 65.1u 1e-05 76u 1e-05 76.1u 1e-05 87u 1e-05 87.1u 1e-05 98u 1e-05 98.1u 1e-05 109u 1e-05 109.1u 0 120u 0 120.1u 1e-05)
i1 iin1 0 pwl(0u 1e-05 21u 1e-05 21.1u 1.2e-05 32u 1.2e-05 32.1u 1e-05 43u 1e-05 43.1u 1e-05 54u 1e-05 54.1u 1e-05 65u 1e-05 65.1u 1e-05 76u 1e-05 76.1u 1e-05 87u 1e-05 87.1u 1e-05 98u 1e-05 98.1u 1e-05 109u 1e-05 109.1u 0 120u 0 120.1u 1e-05)
i2 iin2 0 pwl(0u 1e-05 21u 1e-05 21.1u 1e-05 32u 1e-05 32.1u 1.2e-05 43u 1.2e-05 43.1u 1e-05 54u 1e-05 54.1u 1e-05 65u 1e-05 65.1u 1e-05 76u 1e-05 76.1u 1e-05 87u 1e-05 87.1u 1e-05 98u 1e-05 98.1u 1.2e-05 109u 1.2e-05 109.1u 0 120u 0 120.1u 1e-05)
i3 iin3 0 pwl(0u 1e-05 21u 1e-05 21.1u 1e-05 32u 1e-05 32.1u 1e-05 43u 1e-05 43.1u 1.2e-05 54u 1.2e-05 54.1u 1e-05 65u 1e-05 65.1u 1e-05 76u 1e-05 76.1u 1e-05 87u 1e-05 87.1u 1e-05 98u 1e-05 98.1u 1e-05 109u 1e-05 109.1u 0 120u 0 120.1u 1e-05)
i4 iin4 0 pwl(0u 1e-05 21u 1e-05 21.1u 1e-05 32u 1e-05 32.1u 1e-05 43u 1e-05 43.1u 1e-05 54u 1e-05 54.1u 1.2e-05 65u 1.2e-05 65.1u 1e-05 76u 1e-05 76.1u 1e-05 87u 1e-05 87.1u 1e-05 98u 1e-05 98.1u 1e-05 109u 1e-05 109.1u 0 120u 0 120.1u 1e-05)
i5 iin5 0 pwl(0u 1e-05 21u 1e-05 21.1u 1e-05 32u 1e-05 32.1u 1e-05 43u 1e-05 43.1u 1e-05 54u 1e-05 54.1u 1e-05 65u 1e-05 65.1u 1.2e-05 76u 1.2e-05 76.1u 1e-05 87u 1e-05 87.1u 1e-05 98u 1e-05 98.1u 1.2e-05 109u 1.2e-05 109.1u 0 120u 0 120.1u 1e-05)
i6 iin6 0 pwl(0u 1e-05 21u 1e-05 21.1u 1e-05 32u 1e-05 32.1u 1e-05 43u 1e-05 43.1u 1e-05 54u 1e-05 54.1u 1e-05 65u 1e-05 65.1u 1e-05 76u 1e-05 76.1u 1.2e-05 87u 1.2e-05 87.1u 1e-05 98u 1e-05 98.1u 1e-05 109u 1e-05 109.1u 0 120u 0 120.1u 1e-05)
i7 iin7 0 pwl(0u 1e-05 21u 1e-05 21.1u 1e-05 32u 1e-05 32.1u 1e-05 43u 1e-05 43.1u 1e-05 54u 1e-05 54.1u 1e-05 65u 1e-05 65.1u 1e-05 76u 1e-05 76.1u 1e-05 87u 1e-05 87.1u 1.2e-05 98u 1.2e-05 98.1u 1e-05 109u 1e-05 109.1u 0 120u 0 120.1u 1e-05)

* CLOCK, RESET AND START
vclk clk 0 pulse(0 {vccd} 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 8.0u 0 8.002u {vccd})
vstart start 0 pwl(0 0
+ 10.2u 0 10.202u {vccd} 10.3u {vccd} 10.302u 0
+ 21.2u 0 21.202u {vccd} 21.3u {vccd} 21.302u 0
+ 32.2u 0 32.202u {vccd} 32.3u {vccd} 32.302u 0
+ 43.2u 0 43.202u {vccd} 43.3u {vccd} 43.302u 0
+ 54.2u 0 54.202u {vccd} 54.3u {vccd} 54.302u 0
+ 65.2u 0 65.202u {vccd} 65.3u {vccd} 65.302u 0
+ 76.2u 0 76.202u {vccd} 76.3u {vccd} 76.302u 0
+ 87.2u 0 87.202u {vccd} 87.3u {vccd} 87.302u 0
+ 98.2u 0 98.202u {vccd} 98.3u {vccd} 98.302u 0
+ 109.2u 0 109.202u {vccd} 109.3u {vccd} 109.302u 0
+ 120.2u 0 120.202u {vccd} 120.3u {vccd} 120.302u 0)

* LOGIC (SETTLE = 60 cycles of 100 ns)
abridge_ctl [clk rst_n start 0 0 0 0 vccd vccd vccd vccd 0 0]
+ [d_clk d_rst_n d_start d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] adc_vccd
abridge_win [win7 win6 win5 win4 win3 win2 win1 win0 win_floor]
+ [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wf] adc_vdd
adecode [d_clk d_rst_n d_start d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wf]
+ [d_oh7 d_oh6 d_oh5 d_oh4 d_oh3 d_oh2 d_oh1 d_oh0 d_i2 d_i1 d_i0 d_valid d_none d_multi]
+ wta_decode_cosim
abridge_out [d_oh7 d_oh6 d_oh5 d_oh4 d_oh3 d_oh2 d_oh1 d_oh0 d_i2 d_i1 d_i0 d_valid d_none d_multi]
+ [one_hot7 one_hot6 one_hot5 one_hot4 one_hot3 one_hot2 one_hot1 one_hot0
+ index2 index1 index0 valid none multi] dac_vccd
.model adc_vccd adc_bridge in_low={vccd/2} in_high={vccd/2}
.model adc_vdd adc_bridge in_low={vdd/2} in_high={vdd/2}
.model dac_vccd dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n
.model wta_decode_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wta_decode.vvp"]

* CHECK MARKS AND EXPECTED WORDS
* expected = ONE_HOT + 256 INDEX + 2048 (VALID + 2 NONE + 4 MULTI), read at each rising mark
vmark check 0 pwl(0 0
+ 9.49u 0 9.5u 1 9.55u 1 9.56u 0
+ 20.49u 0 20.5u 1 20.55u 1 20.56u 0
+ 31.49u 0 31.5u 1 31.55u 1 31.56u 0
+ 42.49u 0 42.5u 1 42.55u 1 42.56u 0
+ 53.49u 0 53.5u 1 53.55u 1 53.56u 0
+ 64.49u 0 64.5u 1 64.55u 1 64.56u 0
+ 75.49u 0 75.5u 1 75.55u 1 75.56u 0
+ 86.49u 0 86.5u 1 86.55u 1 86.56u 0
+ 97.49u 0 97.5u 1 97.55u 1 97.56u 0
+ 108.49u 0 108.5u 1 108.55u 1 108.56u 0
+ 119.49u 0 119.5u 1 119.55u 1 119.56u 0
+ 130.49u 0 130.5u 1 130.55u 1 130.56u 0)
vexpected expected 0 pwl(0 0
+ 9.6u 0 9.61u 2049
+ 20.6u 2049 20.61u 2306
+ 31.6u 2306 31.61u 2564
+ 42.6u 2564 42.61u 2824
+ 53.6u 2824 53.61u 3088
+ 64.6u 3088 64.61u 3360
+ 75.6u 3360 75.61u 3648
+ 86.6u 3648 86.61u 3968
+ 97.6u 3968 97.61u 10276
+ 108.6u 10276 108.61u 6144
+ 119.6u 6144 119.61u 10495)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vccd) v(check) v(expected) v(one_hot0) v(one_hot1) v(one_hot2) v(one_hot3) v(one_hot4) v(one_hot5) v(one_hot6) v(one_hot7) v(index0) v(index1) v(index2) v(valid) v(none) v(multi)
tran 10n 131u 0 50n
let checks = time * 0 + 12
wrdata function.txt vccd check expected checks one_hot0 one_hot1 one_hot2 one_hot3 one_hot4 one_hot5 one_hot6 one_hot7 index0 index1 index2 valid none multi
.endc
.end
