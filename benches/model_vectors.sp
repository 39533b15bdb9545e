* gopal-argmax input vectors for the macro model, each settled by an operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/wta_macro.spice
.include @ROOT@/benches/fixture.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7
+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode 0 vdd vccd 0 fixture
* winner-take-all mode
vmode mode 0 0

* MATCH CURRENTS
i0 iin0 0 10u
i1 iin1 0 10u
i2 iin2 0 10u
i3 iin3 0 10u
i4 iin4 0 10u
i5 iin5 0 10u
i6 iin6 0 10u
i7 iin7 0 10u

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
@VECTORS@
.endc
.end
