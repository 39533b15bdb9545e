v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -960 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -400 -920 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=VCASN}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=IFLOOR}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=VSNK}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=LTAH}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=WTAH}
C {devices/iopin.sym} -400 -680 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -640 0 0 {name=p10 lab=VSS}
T {REFERENCE AND VBN} 0 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 60 -980 0 0 {name=R1
W=0.35
L=74
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -1010 0 1 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -950 0 1 {name=l12 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 40 -980 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {70k, puts the units at the tail VDS} 20 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -980 0 0 {name=M1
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
C {devices/lab_pin.sym} 440 -1010 0 1 {name=l14 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 400 -980 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 440 -950 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -980 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {8/2 as each MTAIL, so VBN gives 2 uA a tail} 380 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -980 0 0 {name=M2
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
C {devices/lab_pin.sym} 800 -1010 0 1 {name=l18 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 760 -980 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 -950 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -980 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {8/2 as each MTAIL, so VBN gives 2 uA a tail} 740 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -1040 0 0 {name=M3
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
C {devices/lab_pin.sym} 1170 -1070 0 1 {name=l22 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 1130 -1040 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1170 -1010 0 1 {name=l24 sig_type=std_logic lab=ref_stack}
C {devices/lab_pin.sym} 1170 -1040 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {stacked pair passes 1 uA} 1110 -990 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -900 0 0 {name=M4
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
C {devices/lab_pin.sym} 1170 -930 0 1 {name=l26 sig_type=std_logic lab=ref_stack}
C {devices/lab_pin.sym} 1130 -900 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1170 -870 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 -900 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {so the 5 uA splits 2, 2 and 1} 1110 -850 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1540 -980 0 0 {name=R2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 -1010 0 1 {name=l30 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1540 -950 0 1 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1520 -980 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {47k pin filter, no DC} 1500 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -980 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -1010 0 1 {name=l33 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1880 -950 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {1.8 pF, with C2 about the 3.3 pF of gates on VBN, so a kick through their overlap is about halved} 1840 -930 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -980 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -1010 0 1 {name=l35 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2180 -950 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {1.8 pF, with C1 about the 3.3 pF of gates on VBN, so a kick through their overlap is about halved} 2140 -930 0 0 0.18 0.18 {}
T {IBCG LINE} 0 -760 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -640 0 0 {name=M5
L=2
W=2.0
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -670 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 40 -640 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 80 -610 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -640 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {sets IbCG, about 7.4 nA per um of W; alone in LTA, where a quarter of the IbCG keeps the loop margin with M1P on y} 20 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -280 0 0 {name=M61
L=2
W=6.0
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -310 0 1 {name=l41 sig_type=std_logic lab=ibcg_wta}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 80 -250 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -280 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {6/2, three times M5, the other three quarters of IbCG in WTA} 20 -230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -280 0 0 {name=M62
L=0.15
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
C {devices/lab_pin.sym} 440 -310 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l46 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l47 sig_type=std_logic lab=ibcg_wta}
C {devices/lab_pin.sym} 440 -280 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {WTA: in series with the drain of M61, 3 mV across it at ss_cold} 380 -230 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -420 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -450 0 1 {name=l49 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {1.8 pF, about the 1.6 pF of gates on VBP, to VDD like the MICG sources} 20 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -640 0 0 {name=M6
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
C {devices/lab_pin.sym} 440 -610 0 1 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -670 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -640 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 380 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -640 0 0 {name=M7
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
C {devices/lab_pin.sym} 760 -610 0 1 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 -670 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -640 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 700 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -640 0 0 {name=M8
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
C {devices/lab_pin.sym} 1080 -610 0 1 {name=l59 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -640 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 -670 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -640 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1020 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -640 0 0 {name=M9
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
C {devices/lab_pin.sym} 1410 -610 0 1 {name=l63 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1370 -640 0 0 {name=l64 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1410 -670 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 -640 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1350 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1710 -640 0 0 {name=M10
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
C {devices/lab_pin.sym} 1730 -610 0 1 {name=l67 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1690 -640 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1730 -670 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 -640 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1670 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -640 0 0 {name=M11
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
C {devices/lab_pin.sym} 2050 -610 0 1 {name=l71 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2010 -640 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2050 -670 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2050 -640 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1990 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -640 0 0 {name=M12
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
C {devices/lab_pin.sym} 2370 -610 0 1 {name=l75 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2330 -640 0 0 {name=l76 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2370 -670 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 -640 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2310 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2670 -640 0 0 {name=M13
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
C {devices/lab_pin.sym} 2690 -610 0 1 {name=l79 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2650 -640 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2690 -670 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2690 -640 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2630 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -470 0 0 {name=M14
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
C {devices/lab_pin.sym} 440 -440 0 1 {name=l83 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l84 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -470 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 380 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -470 0 0 {name=M15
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
C {devices/lab_pin.sym} 760 -440 0 1 {name=l87 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l88 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 -500 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -470 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 700 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -470 0 0 {name=M16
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
C {devices/lab_pin.sym} 1080 -440 0 1 {name=l91 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -470 0 0 {name=l92 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -470 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1020 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -470 0 0 {name=M17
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
C {devices/lab_pin.sym} 1410 -440 0 1 {name=l95 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1370 -470 0 0 {name=l96 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1410 -500 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 -470 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1350 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1710 -470 0 0 {name=M18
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
C {devices/lab_pin.sym} 1730 -440 0 1 {name=l99 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1690 -470 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1730 -500 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 -470 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1670 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -470 0 0 {name=M19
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
C {devices/lab_pin.sym} 2050 -440 0 1 {name=l103 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2010 -470 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2050 -500 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2050 -470 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1990 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -470 0 0 {name=M20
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
C {devices/lab_pin.sym} 2370 -440 0 1 {name=l107 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2330 -470 0 0 {name=l108 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2370 -500 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 -470 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2310 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2670 -470 0 0 {name=M21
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
C {devices/lab_pin.sym} 2690 -440 0 1 {name=l111 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2650 -470 0 0 {name=l112 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2690 -500 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2690 -470 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2630 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M22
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
C {devices/lab_pin.sym} 440 -270 0 1 {name=l115 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l116 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 380 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -300 0 0 {name=M23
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
C {devices/lab_pin.sym} 760 -270 0 1 {name=l119 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l120 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 700 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -300 0 0 {name=M24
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
C {devices/lab_pin.sym} 1080 -270 0 1 {name=l123 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l124 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1020 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -300 0 0 {name=M25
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
C {devices/lab_pin.sym} 1410 -270 0 1 {name=l127 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1370 -300 0 0 {name=l128 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1410 -330 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 -300 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1350 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1710 -300 0 0 {name=M26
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
C {devices/lab_pin.sym} 1730 -270 0 1 {name=l131 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1690 -300 0 0 {name=l132 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1730 -330 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 -300 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1670 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -300 0 0 {name=M27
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
C {devices/lab_pin.sym} 2050 -270 0 1 {name=l135 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2010 -300 0 0 {name=l136 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2050 -330 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2050 -300 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1990 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -300 0 0 {name=M28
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
C {devices/lab_pin.sym} 2370 -270 0 1 {name=l139 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l140 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2370 -330 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 -300 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2310 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2670 -300 0 0 {name=M29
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
C {devices/lab_pin.sym} 2690 -270 0 1 {name=l143 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2650 -300 0 0 {name=l144 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2690 -330 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2690 -300 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2630 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -130 0 0 {name=M30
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
C {devices/lab_pin.sym} 440 -100 0 1 {name=l147 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l148 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -160 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 380 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -130 0 0 {name=M31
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
C {devices/lab_pin.sym} 760 -100 0 1 {name=l151 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l152 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 -160 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 700 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -130 0 0 {name=M32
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
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l155 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l156 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1020 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -130 0 0 {name=M33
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
C {devices/lab_pin.sym} 1410 -100 0 1 {name=l159 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1370 -130 0 0 {name=l160 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1410 -160 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 -130 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1350 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1710 -130 0 0 {name=M34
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
C {devices/lab_pin.sym} 1730 -100 0 1 {name=l163 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1690 -130 0 0 {name=l164 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1730 -160 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 -130 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1670 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2030 -130 0 0 {name=M35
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
C {devices/lab_pin.sym} 2050 -100 0 1 {name=l167 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2010 -130 0 0 {name=l168 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2050 -160 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2050 -130 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 1990 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -130 0 0 {name=M36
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
C {devices/lab_pin.sym} 2370 -100 0 1 {name=l171 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2330 -130 0 0 {name=l172 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2370 -160 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 -130 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2310 -80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2670 -130 0 0 {name=M37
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
C {devices/lab_pin.sym} 2690 -100 0 1 {name=l175 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2650 -130 0 0 {name=l176 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2690 -160 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2690 -130 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {0.42/8 as MICG, since a 0.42 um pfet carries 3.4 to 4.5 times more per um than wider ones} 2630 -80 0 0 0.18 0.18 {}
T {MICROAMP LINE, IFLOOR AND VCASN} 0 80 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 200 0 0 {name=M38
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
C {devices/lab_pin.sym} 80 170 0 1 {name=l179 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 40 200 0 0 {name=l180 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 80 230 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 200 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {8/2 as a tail, 2 uA for the microamp line} 20 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M39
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
C {devices/lab_pin.sym} 440 230 0 1 {name=l183 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 400 200 0 0 {name=l184 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 440 170 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {8/4, two share M38, 1.22 V of VSG at ss_cold} 380 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M40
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
C {devices/lab_pin.sym} 800 230 0 1 {name=l187 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 760 200 0 0 {name=l188 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 800 170 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 200 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {8/4, two share M38, 1.22 V of VSG at ss_cold} 740 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 200 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 170 0 1 {name=l191 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1150 230 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {1.8 pF, about the 1.1 pF of unit gates on this line, to VDD like their sources} 1110 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=M41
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
C {devices/lab_pin.sym} 1500 230 0 1 {name=l193 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l194 sig_type=std_logic lab=floor_gate}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {one 8/4 unit of the M39, M40 diode, 1 uA for the floor cell in WTA} 1440 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=M42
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
C {devices/lab_pin.sym} 80 470 0 1 {name=l197 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 40 440 0 0 {name=l198 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 80 410 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 440 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {one 8/4 unit, the two give M44 the 2 uA that copies MN0's density} 20 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=M43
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
C {devices/lab_pin.sym} 440 470 0 1 {name=l201 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 400 440 0 0 {name=l202 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 440 410 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 440 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {one 8/4 unit, the two give M44 the 2 uA that copies MN0's density} 380 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M44
L=1
W=4
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 410 0 1 {name=l205 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 760 440 0 0 {name=l206 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 800 470 0 1 {name=l207 sig_type=std_logic lab=vcasn_foot}
C {devices/lab_pin.sym} 800 440 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {4/1 at 2 uA is MN0's 20/1 at 10 uA, so VCASN tracks its VGS} 740 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1150 440 0 0 {name=R3
W=0.35
L=117
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 410 0 1 {name=l209 sig_type=std_logic lab=vcasn_foot}
C {devices/lab_pin.sym} 1150 470 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1130 440 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {110k at 2 uA lifts the MN0 copy 0.23 to 0.25 V, the pin level at 10 uA} 1110 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 440 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 410 0 1 {name=l212 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {1.8 pF, about the 1.4 pF of cascode gates on VCASN, so a kick through their overlap is about halved} 1440 490 0 0 0.18 0.18 {}
T {MODE SWITCHES, CEILING CELL} 0 620 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 740 0 0 {name=M45
L=0.15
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
C {devices/lab_pin.sym} 80 710 0 1 {name=l214 sig_type=std_logic lab=floor_gate}
C {devices/lab_pin.sym} 40 740 0 0 {name=l215 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 80 770 0 1 {name=l216 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 80 740 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {WTA: floor source on, small since it switches a gate line} 20 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 740 0 0 {name=M46
L=0.15
W=1
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 770 0 1 {name=l218 sig_type=std_logic lab=floor_gate}
C {devices/lab_pin.sym} 400 740 0 0 {name=l219 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 440 710 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 740 0 1 {name=l221 sig_type=std_logic lab=VDD}
T {LTA: floor source off, its gate at VDD} 380 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 740 0 0 {name=M47
L=0.15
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
C {devices/lab_pin.sym} 800 710 0 1 {name=l222 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 760 740 0 0 {name=l223 sig_type=std_logic lab=LTAH}
C {devices/lab_pin.sym} 800 770 0 1 {name=l224 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 800 740 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {LTA: the sinks and the ceiling take VBN, settling VSNK in about 60 ns at ss_cold} 740 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 740 0 0 {name=M48
L=0.15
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
C {devices/lab_pin.sym} 1170 710 0 1 {name=l226 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1130 740 0 0 {name=l227 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 1170 770 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 740 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {WTA: every sink held off, small since VSNK carries no DC current} 1110 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 740 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l230 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {1 pF only, since VSNK is tied to VSS in WTA and to VBN and its 3.6 pF in LTA} 1440 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 980 0 0 {name=M49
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
C {devices/lab_pin.sym} 80 950 0 1 {name=l232 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 40 980 0 0 {name=l233 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 80 1010 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 980 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 20 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 980 0 0 {name=M50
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
C {devices/lab_pin.sym} 400 950 0 1 {name=l236 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 360 980 0 0 {name=l237 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 400 1010 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 980 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 340 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 980 0 0 {name=M51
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
C {devices/lab_pin.sym} 720 950 0 1 {name=l240 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 680 980 0 0 {name=l241 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 980 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 660 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 980 0 0 {name=M52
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
C {devices/lab_pin.sym} 1040 950 0 1 {name=l244 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 1000 980 0 0 {name=l245 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 980 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 980 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 980 0 0 {name=M53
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
C {devices/lab_pin.sym} 1360 950 0 1 {name=l248 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l249 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 980 0 1 {name=l251 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 1300 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 980 0 0 {name=M54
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
C {devices/lab_pin.sym} 1690 950 0 1 {name=l252 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 1650 980 0 0 {name=l253 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1690 1010 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1690 980 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 1630 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1990 980 0 0 {name=M55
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
C {devices/lab_pin.sym} 2010 950 0 1 {name=l256 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 1970 980 0 0 {name=l257 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 2010 1010 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2010 980 0 1 {name=l259 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 1950 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2310 980 0 0 {name=M56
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
C {devices/lab_pin.sym} 2330 950 0 1 {name=l260 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 2290 980 0 0 {name=l261 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 2330 1010 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2330 980 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 2270 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1150 0 0 {name=M57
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
C {devices/lab_pin.sym} 80 1120 0 1 {name=l264 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 40 1150 0 0 {name=l265 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l267 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 20 1200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1150 0 0 {name=M58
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
C {devices/lab_pin.sym} 400 1120 0 1 {name=l268 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 360 1150 0 0 {name=l269 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 400 1180 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 340 1200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1150 0 0 {name=M59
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
C {devices/lab_pin.sym} 720 1120 0 1 {name=l272 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l273 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 720 1180 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l275 sig_type=std_logic lab=VSS}
T {ceiling unit, about 2.15 uA at the ceiling z; eleven hold the ceiling near 24 uA in LTA} 660 1200 0 0 0.18 0.18 {}
T {Generated by make_bias_sheets.py, edit that script} 0 -400 0 0 0.3 0.3 {}
