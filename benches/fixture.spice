.subckt fixture IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7
+ WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN_FLOOR MODE CLEAR VDD VCCD VSS

* SOURCE IMPEDANCE OF THE MATCH ARRAY
rsrc0 IIN0 VSS 5Meg
csrc0 IIN0 VSS 0.5p
rsrc1 IIN1 VSS 5Meg
csrc1 IIN1 VSS 0.5p
rsrc2 IIN2 VSS 5Meg
csrc2 IIN2 VSS 0.5p
rsrc3 IIN3 VSS 5Meg
csrc3 IIN3 VSS 0.5p
rsrc4 IIN4 VSS 5Meg
csrc4 IIN4 VSS 0.5p
rsrc5 IIN5 VSS 5Meg
csrc5 IIN5 VSS 0.5p
rsrc6 IIN6 VSS 5Meg
csrc6 IIN6 VSS 0.5p
rsrc7 IIN7 VSS 5Meg
csrc7 IIN7 VSS 0.5p

* REFERENCE CURRENT
ibias VSS IBIAS 5u
rbias IBIAS VSS 50Meg
cbias IBIAS VSS 1p

xdut IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7 IBIAS MODE CLEAR
+ WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN_FLOOR VDD VSS wta_macro

* ONE FLOP INPUT ON EACH COMPARATOR
xload0 VSS WIN0 VSS VSS VCCD VCCD q0 sky130_fd_sc_hd__dfxtp_1
xload1 VSS WIN1 VSS VSS VCCD VCCD q1 sky130_fd_sc_hd__dfxtp_1
xload2 VSS WIN2 VSS VSS VCCD VCCD q2 sky130_fd_sc_hd__dfxtp_1
xload3 VSS WIN3 VSS VSS VCCD VCCD q3 sky130_fd_sc_hd__dfxtp_1
xload4 VSS WIN4 VSS VSS VCCD VCCD q4 sky130_fd_sc_hd__dfxtp_1
xload5 VSS WIN5 VSS VSS VCCD VCCD q5 sky130_fd_sc_hd__dfxtp_1
xload6 VSS WIN6 VSS VSS VCCD VCCD q6 sky130_fd_sc_hd__dfxtp_1
xload7 VSS WIN7 VSS VSS VCCD VCCD q7 sky130_fd_sc_hd__dfxtp_1
xload8 VSS WIN_FLOOR VSS VSS VCCD VCCD q8 sky130_fd_sc_hd__dfxtp_1

.ends fixture

* THE MATCH ARRAY'S OUTPUT WHERE THE LOSER-TAKE-ALL MODE RUNS
* An nfet_01v8 sink mirrored from the bench's reference current REF, so that a losing pin can fall
* towards VSS, as the array's own output would, and never below it. W/L 100/5 leaves the pin 0.1 V of
* compliance at 25 uA and follows a step at 2 uA in about 70 ns; the offset bench passes w=400 l=20,
* which keeps the bench's own mismatch near 0.1 percent a pin.
.subckt array_sink PIN REF VSS w=100 l=5
xdiode REF REF VSS VSS sky130_fd_pr__nfet_01v8 W={w} L={l} ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
xout PIN REF VSS VSS sky130_fd_pr__nfet_01v8 W={w} L={l} ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
.ends array_sink
