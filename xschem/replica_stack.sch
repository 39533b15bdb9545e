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
T {Each array netlists as one instance a unit, so every unit draws its own mismatch.
Copies made with m= would share one draw.} -400 -700 0 0 0.2 0.2 {}

T {VMCG} 0 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -980 0 0 {name=M1[15:0]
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
C {devices/lab_pin.sym} 60 -1010 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -980 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 60 -950 0 1 {name=l3 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 60 -980 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {16 units of 0.42/8 as MICG on the same VBP,
one IbCG into each MCG copy} 0 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -980 0 0 {name=M17[15:0]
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
C {devices/lab_pin.sym} 420 -1010 0 1 {name=l5 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 380 -980 0 0 {name=l6 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 420 -950 0 1 {name=l7 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 420 -980 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {16 copies of MCG (2/2), each at one IbCG,
so VMCG puts x at the replica level} 360 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -980 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1010 0 1 {name=l9 sig_type=std_logic lab=VMCG}
C {devices/lab_pin.sym} 800 -950 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {1 pF, about the 1.1 pF of MCG gates on VMCG,
so a kick through their overlap is about halved} 760 -930 0 0 0.2 0.2 {}

T {VTH AND X COPY} 0 -760 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -640 0 0 {name=M33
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
C {devices/lab_pin.sym} 60 -670 0 1 {name=l11 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -610 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -640 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {8/2 as a tail,
2 uA for the 1 uA units} 0 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=M34[1:0]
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
C {devices/lab_pin.sym} 420 -670 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l16 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l17 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {two 8/4 units share M33,
as in the bias tree} 360 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -640 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -670 0 1 {name=l19 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 760 -610 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {1.8 pF, about the 1.1 pF of unit gates
on this line, to VDD like their sources} 720 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -400 0 0 {name=M36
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
C {devices/lab_pin.sym} 60 -430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l22 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l23 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {one 8/4 unit, 1 uA, a quarter of the
winner M2's density with M37 at 2.5/1} 0 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M37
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l25 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l27 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M2 copy at L=1, W=2.5 puts VTH
39 to 53 mV under the winner at 2 uA} 360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -400 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l29 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {1 pF, about the 0.8 pF of comparator gates on VTH,
so a kick through their overlap is about halved} 720 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -400 0 0 {name=M38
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
C {devices/lab_pin.sym} 1180 -430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l32 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l33 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {one 8/4 unit, its 1 uA lets
81k hold x near 0.27 V} 1120 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1540 -400 0 0 {name=R1
W=0.35
L=86
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 -430 0 1 {name=l35 sig_type=std_logic lab=x_replica}
C {devices/lab_pin.sym} 1540 -370 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {81k at about 3 uA
holds x near 0.27 V} 1500 -350 0 0 0.2 0.2 {}

T {M1P PARKING LEVEL} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=M39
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
C {devices/lab_pin.sym} 60 -110 0 1 {name=l38 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {about 30 nA (a tail unit at W/8 and ten times L),
so M1P parks near 0.6 uA, under every input} 0 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=M40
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l43 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l44 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {M1P copy at W/20. Parked low, a mode change
starts with z falling, which the loop corrects fast} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -80 0 0 {name=C4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l46 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {0.45 pF, to VDD like M1P's source, so VPARK
holds M1P's parked current through supply edges} 800 -30 0 0 0.2 0.2 {}
