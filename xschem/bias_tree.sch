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
T {Each array (M1[1:0], M6[31:0], ...) netlists as one instance a unit, so every unit draws its own mismatch.
Copies made with m= would share one draw.} -400 -580 0 0 0.2 0.2 {}

T {REFERENCE AND VBN} 0 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 60 -980 0 0 {name=R1
W=0.35
L=74
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 -1010 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -950 0 1 {name=l2 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 40 -980 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {70k puts the reference
units at the tails' VDS} 20 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -980 0 0 {name=M1[1:0]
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
C {devices/lab_pin.sym} 420 -1010 0 1 {name=l4 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 380 -980 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 -950 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -980 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {two 8/2 units as each MTAIL,
so VBN gives 2 uA a tail} 360 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -1040 0 0 {name=M3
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
C {devices/lab_pin.sym} 780 -1070 0 1 {name=l8 sig_type=std_logic lab=ref_drain}
C {devices/lab_pin.sym} 740 -1040 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 780 -1010 0 1 {name=l10 sig_type=std_logic lab=ref_stack}
C {devices/lab_pin.sym} 780 -1040 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {stacked pair of units passes 1 uA} 820 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -920 0 0 {name=M4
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
C {devices/lab_pin.sym} 780 -950 0 1 {name=l12 sig_type=std_logic lab=ref_stack}
C {devices/lab_pin.sym} 740 -920 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 780 -890 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -920 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {so the 5 uA splits 2, 2 and 1} 820 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -980 0 0 {name=R2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -1010 0 1 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1200 -950 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 -980 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {47k pin filter, no DC} 1160 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -980 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1010 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1500 -950 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -980 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1010 0 1 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1700 -950 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {1.8 pF each, together about the 3.3 pF of gates
on VBN, so a kick through their overlap is about halved} 1460 -930 0 0 0.2 0.2 {}

T {IBCG LINE} 0 -760 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -640 0 0 {name=M5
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
C {devices/lab_pin.sym} 60 -670 0 1 {name=l23 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -610 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -640 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {sets IbCG, about 7.4 nA per um of W; alone in LTA,
where a quarter of the IbCG keeps the loop margin
with M1P on y} 0 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -420 0 0 {name=M61
L=2
W=6
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -450 0 1 {name=l27 sig_type=std_logic lab=ibcg_wta}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -420 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {three times M5, the other
three quarters of IbCG in WTA} 0 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=M62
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
C {devices/lab_pin.sym} 420 -450 0 1 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l32 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l33 sig_type=std_logic lab=ibcg_wta}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {WTA: in series with the drain
of M61, 3 mV across it at ss_cold} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=M6[31:0]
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
C {devices/lab_pin.sym} 420 -670 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {32 units of 0.42/8 as MICG, because a 0.42 um pfet
carries 3.4 to 4.5 times more per um than wider ones} 360 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -640 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -670 0 1 {name=l39 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 -610 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {1.8 pF, about the 1.6 pF of gates on VBP,
to VDD like the MICG sources} 820 -590 0 0 0.2 0.2 {}

T {MICROAMP LINE, IFLOOR AND VCASN} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=M38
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
C {devices/lab_pin.sym} 60 -110 0 1 {name=l41 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {one 8/2 unit as a tail,
2 uA for the microamp line} 0 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=M39[1:0]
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l46 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l47 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {two 8/4 units share M38's 2 uA,
1.22 V of VSG at ss_cold} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -80 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -110 0 1 {name=l49 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {1.8 pF, about the 1.1 pF of unit gates
on this line, to VDD like their sources} 720 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -80 0 0 {name=M41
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
C {devices/lab_pin.sym} 1180 -110 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l52 sig_type=std_logic lab=floor_gate}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l53 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {one unit of the M39 diode,
1 uA for the floor cell in WTA} 1120 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 160 0 0 {name=M42[1:0]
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
C {devices/lab_pin.sym} 60 130 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 160 0 0 {name=l56 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 60 190 0 1 {name=l57 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 60 160 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {two units give M44 the 2 uA
that copies MN0's density} 0 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M44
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
C {devices/lab_pin.sym} 420 130 0 1 {name=l59 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 380 160 0 0 {name=l60 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 420 190 0 1 {name=l61 sig_type=std_logic lab=vcasn_foot}
C {devices/lab_pin.sym} 420 160 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {4/1 at 2 uA is MN0's 20/1 at
10 uA, so VCASN tracks its VGS} 360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 160 0 0 {name=R3
W=0.35
L=117
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 130 0 1 {name=l63 sig_type=std_logic lab=vcasn_foot}
C {devices/lab_pin.sym} 780 190 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 160 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {110k at 2 uA lifts the MN0 copy 0.23 to
0.25 V, the pin level at 10 uA} 740 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 160 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l66 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {1.8 pF, about the 1.4 pF of cascode gates on
VCASN, so a kick through their overlap is about halved} 1120 210 0 0 0.2 0.2 {}

T {MODE SWITCHES AND CEILING} 0 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 440 0 0 {name=M45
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
C {devices/lab_pin.sym} 60 410 0 1 {name=l68 sig_type=std_logic lab=floor_gate}
C {devices/lab_pin.sym} 20 440 0 0 {name=l69 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 60 470 0 1 {name=l70 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 60 440 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {WTA: floor source on, small
since it switches a gate line} 0 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=M46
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
C {devices/lab_pin.sym} 420 410 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 440 0 0 {name=l73 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 420 470 0 1 {name=l74 sig_type=std_logic lab=floor_gate}
C {devices/lab_pin.sym} 420 440 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {LTA: floor source off,
its gate at VDD} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 440 0 0 {name=M47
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
C {devices/lab_pin.sym} 780 410 0 1 {name=l76 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 740 440 0 0 {name=l77 sig_type=std_logic lab=LTAH}
C {devices/lab_pin.sym} 780 470 0 1 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 780 440 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {LTA: the sinks and the ceiling take VBN,
VSNK settles in about 60 ns at ss_cold} 720 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 440 0 0 {name=M48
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
C {devices/lab_pin.sym} 1180 410 0 1 {name=l80 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l81 sig_type=std_logic lab=WTAH}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 440 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {WTA: every sink held off, small
since VSNK carries no DC current} 1120 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 440 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 410 0 1 {name=l84 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 1540 470 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {1 pF only, since VSNK is tied to VSS in WTA
and to VBN and its 3.6 pF in LTA} 1500 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 640 0 0 {name=M49[10:0]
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
C {devices/lab_pin.sym} 60 610 0 1 {name=l86 sig_type=std_logic lab=IFLOOR}
C {devices/lab_pin.sym} 20 640 0 0 {name=l87 sig_type=std_logic lab=VSNK}
C {devices/lab_pin.sym} 60 670 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 640 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {eleven 8/2 ceiling units, about 2.15 uA each at the ceiling z, so the ceiling sits near 24 uA in LTA.
Twelve held it at 25.7 to 26.1 uA of pin current, since the units run at the ceiling z and not at the reference's VDS.} 0 690 0 0 0.2 0.2 {}
