v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -1000 0 0 {name=p1 lab=VMCG}
C {devices/opin.sym} -400 -960 0 0 {name=p2 lab=VTH}
C {devices/opin.sym} -400 -920 0 0 {name=p3 lab=VPARK}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=VSS}
T {VMCG} 0 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -980 0 0 {name=M1
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -950 0 1 {name=l8 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 40 -980 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 -1010 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -980 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 20 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -980 0 0 {name=M2
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -950 0 1 {name=l12 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 360 -980 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -1010 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -980 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 340 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -980 0 0 {name=M3
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -950 0 1 {name=l16 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 680 -980 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -1010 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -980 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 660 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -980 0 0 {name=M4
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -950 0 1 {name=l20 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1000 -980 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -1010 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -980 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 980 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -980 0 0 {name=M5
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -950 0 1 {name=l24 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1320 -980 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1360 -1010 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -980 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 1300 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1670 -980 0 0 {name=M6
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1690 -950 0 1 {name=l28 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1650 -980 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1690 -1010 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1690 -980 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 1630 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1990 -980 0 0 {name=M7
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2010 -950 0 1 {name=l32 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1970 -980 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2010 -1010 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2010 -980 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 1950 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2310 -980 0 0 {name=M8
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 -950 0 1 {name=l36 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2290 -980 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2330 -1010 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2330 -980 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 2270 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -810 0 0 {name=M9
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -780 0 1 {name=l40 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 40 -810 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 -840 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -810 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 20 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -810 0 0 {name=M10
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -780 0 1 {name=l44 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 360 -810 0 0 {name=l45 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -840 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -810 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 340 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -810 0 0 {name=M11
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -780 0 1 {name=l48 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 680 -810 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -840 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -810 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 660 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -810 0 0 {name=M12
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -780 0 1 {name=l52 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1000 -810 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -840 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -810 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 980 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -810 0 0 {name=M13
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -780 0 1 {name=l56 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1320 -810 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1360 -840 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -810 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 1300 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1670 -810 0 0 {name=M14
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1690 -780 0 1 {name=l60 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1650 -810 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1690 -840 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1690 -810 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 1630 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1990 -810 0 0 {name=M15
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2010 -780 0 1 {name=l64 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1970 -810 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2010 -840 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2010 -810 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 1950 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2310 -810 0 0 {name=M16
L=8
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 -780 0 1 {name=l68 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2290 -810 0 0 {name=l69 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2330 -840 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2330 -810 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG on the same VBP, one IbCG into each MCG copy} 2270 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -640 0 0 {name=M17
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -670 0 1 {name=l72 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 40 -640 0 0 {name=l73 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 80 -610 0 1 {name=l74 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 80 -640 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 20 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -640 0 0 {name=M18
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -670 0 1 {name=l76 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 360 -640 0 0 {name=l77 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l78 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 400 -640 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 340 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=M19
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l80 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l81 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l82 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 660 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -640 0 0 {name=M20
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -670 0 1 {name=l84 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1000 -640 0 0 {name=l85 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1040 -610 0 1 {name=l86 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1040 -640 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 980 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -640 0 0 {name=M21
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -670 0 1 {name=l88 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1320 -640 0 0 {name=l89 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1360 -610 0 1 {name=l90 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1360 -640 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 1300 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 -640 0 0 {name=M22
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1690 -670 0 1 {name=l92 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1650 -640 0 0 {name=l93 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1690 -610 0 1 {name=l94 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1690 -640 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 1630 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1990 -640 0 0 {name=M23
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2010 -670 0 1 {name=l96 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1970 -640 0 0 {name=l97 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2010 -610 0 1 {name=l98 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 2010 -640 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 1950 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2310 -640 0 0 {name=M24
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 -670 0 1 {name=l100 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2290 -640 0 0 {name=l101 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2330 -610 0 1 {name=l102 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 2330 -640 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 2270 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -470 0 0 {name=M25
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -500 0 1 {name=l104 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 40 -470 0 0 {name=l105 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 80 -440 0 1 {name=l106 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 80 -470 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 20 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -470 0 0 {name=M26
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -500 0 1 {name=l108 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 360 -470 0 0 {name=l109 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 400 -440 0 1 {name=l110 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 340 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -470 0 0 {name=M27
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l112 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 680 -470 0 0 {name=l113 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l114 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 660 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -470 0 0 {name=M28
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -500 0 1 {name=l116 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l117 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l118 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1040 -470 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 980 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -470 0 0 {name=M29
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -500 0 1 {name=l120 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l121 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l122 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 1300 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 -470 0 0 {name=M30
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1690 -500 0 1 {name=l124 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1650 -470 0 0 {name=l125 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1690 -440 0 1 {name=l126 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1690 -470 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 1630 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1990 -470 0 0 {name=M31
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2010 -500 0 1 {name=l128 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 1970 -470 0 0 {name=l129 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2010 -440 0 1 {name=l130 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 2010 -470 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 1950 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2310 -470 0 0 {name=M32
L=2
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 -500 0 1 {name=l132 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2290 -470 0 0 {name=l133 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2330 -440 0 1 {name=l134 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 2330 -470 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {2/2 as MCG at one IbCG, so VMCG puts x at the replica level} 2270 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 -640 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -670 0 1 {name=l136 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 2740 -610 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {1 pF, about the 1.1 pF of MCG gates on VMCG, so a kick through their overlap is about halved} 2700 -590 0 0 0.18 0.18 {}
T {VTH AND X COPY} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -80 0 0 {name=M33
L=2
W=8
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -110 0 1 {name=l138 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l139 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {8/2 as a tail, 2 uA for the 1 uA units} 20 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -80 0 0 {name=M34
L=4
W=8
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l142 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l143 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {8/4, two share M33 as in the bias tree} 380 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -80 0 0 {name=M35
L=4
W=8
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l146 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l147 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {8/4, two share M33 as in the bias tree} 740 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -80 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -110 0 1 {name=l150 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1150 -50 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {1.8 pF, about the 1.1 pF of unit gates on this line, to VDD like their sources} 1110 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 160 0 0 {name=M36
L=4
W=8
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 190 0 1 {name=l152 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 40 160 0 0 {name=l153 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 80 130 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 160 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {one 8/4 unit, a quarter of the winner M2's density with M37 at 2.5/1} 20 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=M37
L=1
W=2.5
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 130 0 1 {name=l156 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 400 160 0 0 {name=l157 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 440 190 0 1 {name=l158 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 440 160 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {M2 copy at L=1, W=2.5 puts VTH 39 to 53 mV under the winner at 2 uA} 380 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 160 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 130 0 1 {name=l160 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 780 190 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {1 pF, about the 0.8 pF of comparator gates on VTH, so a kick through their overlap is about halved} 740 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 160 0 0 {name=M38
L=4
W=8
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 190 0 1 {name=l162 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1130 160 0 0 {name=l163 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1170 130 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1170 160 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {one 8/4 unit, its 1 uA lets 81k hold x near 0.27 V} 1110 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1480 160 0 0 {name=R1
W=0.35
L=86
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l166 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {81k at about 3 uA holds x near 0.27 V} 1440 210 0 0 0.18 0.18 {}
T {M1P PARKING LEVEL} 0 420 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 540 0 0 {name=M39
L=20
W=1
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 510 0 1 {name=l169 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 40 540 0 0 {name=l170 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 80 570 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 540 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {about 30 nA (a tail unit at W/8 and ten times L), so M1P parks near 0.6 uA, under every input} 20 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 540 0 0 {name=M40
L=1
W=18
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 570 0 1 {name=l173 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 400 540 0 0 {name=l174 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 440 510 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 540 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {M1P copy at W/20; parked low, a mode change starts with z falling, which the loop corrects fast} 380 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 540 0 0 {name=C4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 1 {name=l177 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 780 570 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {0.45 pF, to VDD like M1P's source, so VPARK holds M1P's parked current through supply edges} 740 590 0 0 0.18 0.18 {}
T {Generated by make_bias_sheets.py, edit that script} 0 -400 0 0 0.3 0.3 {}
