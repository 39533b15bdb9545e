* gopal-argmax input-referred current noise at the winner's pin, both modes, 2 to 20 uA
.include $ROOT/spice/wta_core.spice
.include $ROOT/spice/wta_macro.spice
.include $ROOT/benches/fixture.spice

.param level_ua = 10 lta = 0
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vmode mode 0 {vccd * lta}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture

* MATCH CURRENTS
* In WTA cell 7 leads cell 6 by 1% and the other six by 10%. In LTA cell 7 is 1% under cell 6 and 10%
* under the others, and each pin is sunk by the array's nfet_01v8 output mirrored from a reference.
i0 iin0 0 {(1 - lta) * 0.9u * level_ua}
i1 iin1 0 {(1 - lta) * 0.9u * level_ua}
i2 iin2 0 {(1 - lta) * 0.9u * level_ua}
i3 iin3 0 {(1 - lta) * 0.9u * level_ua}
i4 iin4 0 {(1 - lta) * 0.9u * level_ua}
i5 iin5 0 {(1 - lta) * 0.9u * level_ua}
i6 iin6 0 {(1 - lta) * 0.99u * level_ua}
i7 iin7 0 {(1 - lta) * 1u * level_ua}
xsink0 iin0 ref0 0 array_sink
xsink1 iin1 ref1 0 array_sink
xsink2 iin2 ref2 0 array_sink
xsink3 iin3 ref3 0 array_sink
xsink4 iin4 ref4 0 array_sink
xsink5 iin5 ref5 0 array_sink
xsink6 iin6 ref6 0 array_sink
xsink7 iin7 ref7 0 array_sink
iref0 0 ref0 {lta * 1.1u * level_ua}
iref1 0 ref1 {lta * 1.1u * level_ua}
iref2 0 ref2 {lta * 1.1u * level_ua}
iref3 0 ref3 {lta * 1.1u * level_ua}
iref4 0 ref4 {lta * 1.1u * level_ua}
iref5 0 ref5 {lta * 1.1u * level_ua}
iref6 0 ref6 {lta * 1.01u * level_ua}
iref7 0 ref7 {lta * 1u * level_ua}

* NOISE INPUT
inoise iin7 0 dc 0 ac 1

.control
* KLU is not used here because ngspice 45 aborts .noise under option klu ("Noise simulation is not
* (yet) supported with 'option KLU'"), so the default Sparse solver runs.
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lta 0 1
  set mode = wta
  if $lta = 1
    set mode = lta
  end
  foreach level 2 10 20
    alterparam lta = $lta
    alterparam level_ua = $level
    reset

    * OPERATING POINT
    op
    wrdata state_{$mode}_{$level}ua.txt vdd win0 win1 win2 win3 win4 win5 win6 win7 win_floor

    * TRANSIMPEDANCE FROM THE WINNER'S PIN TO Z7 - Z6
    ac dec 20 100 100Meg
    let transimpedance = mag(v(xfix.xdut.z7) - v(xfix.xdut.z6))
    wrdata ac_{$mode}_{$level}ua.txt transimpedance
    meas ac z_low find transimpedance at=1k
    let z_edge = z_low / sqrt(2)
    meas ac f_edge when transimpedance=$&z_edge fall=1
    let f_stop = f_edge * 1.2

    * NOISE
    * The sweep ends one point past the band's upper edge, which measure.py finds again from the ac table.
    noise v(xfix.xdut.z7, xfix.xdut.z6) inoise dec 20 1k $&f_stop 1
    print all > devices_{$mode}_{$level}ua.txt
    setplot previous
    wrdata noise_{$mode}_{$level}ua.txt inoise_spectrum onoise_spectrum
    destroy all
  end
end
.endc
.end
