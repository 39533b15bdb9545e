* gopal-argmax loser-take-all input vectors for the macro model, each settled by an operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wta_macro.spice
.include @ROOT@/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture
* loser-take-all mode
vmode mode 0 {vccd}

* MATCH CURRENTS
* Each pin is sunk by the array's nfet_01v8 output, mirrored from its reference.
xsink0 iin0 ref0 0 array_sink
iref0 0 ref0 10u
xsink1 iin1 ref1 0 array_sink
iref1 0 ref1 10u
xsink2 iin2 ref2 0 array_sink
iref2 0 ref2 10u
xsink3 iin3 ref3 0 array_sink
iref3 0 ref3 10u
xsink4 iin4 ref4 0 array_sink
iref4 0 ref4 10u
xsink5 iin5 ref5 0 array_sink
iref5 0 ref5 10u
xsink6 iin6 ref6 0 array_sink
iref6 0 ref6 10u
xsink7 iin7 ref7 0 array_sink
iref7 0 ref7 10u

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
@VECTORS@
.endc
.end
