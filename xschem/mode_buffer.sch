v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -460 0 0 {name=p1 lab=MODE}
C {devices/opin.sym} 40 -420 0 0 {name=p2 lab=LTAH}
C {devices/opin.sym} 40 -380 0 0 {name=p3 lab=WTAH}
C {devices/ipin.sym} 40 -620 0 0 {name=p6 lab=CLEAR}
C {devices/opin.sym} 40 -580 0 0 {name=p7 lab=CLRL}
C {devices/iopin.sym} 40 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -300 0 0 {name=p5 lab=VSS}
T {MODE comes from the logic at VCCD; both inverters run on VDD, so each switch gate is fully on or off} 40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MP1
L=0.5
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l2 lab=MODE}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l3 lab=WTAH}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 lab=VDD}
T {L=0.5 keeps it weak: with MODE at 1.6 V and VDD at 1.98 V it sees 0.38 V of VSG} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MN1
L=0.15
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
C {devices/lab_pin.sym} 320 -250 0 1 {name=l5 lab=WTAH}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l6 lab=MODE}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l8 lab=VSS}
T {pulls WTAH low against MP1 whatever VCCD is} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -420 0 0 {name=MP2
L=0.15
W=4
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l10 lab=WTAH}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l11 lab=LTAH}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l12 lab=VDD}
T {second stage drives LTAH, about 1 pF of switch gates} 760 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=MN2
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
C {devices/lab_pin.sym} 720 -250 0 1 {name=l13 lab=LTAH}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l14 lab=WTAH}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l16 lab=VSS}
T {half of MP2 for a mid-supply trip} 760 -160 0 0 0.2 0.2 {}
T {CLEAR} 1060 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -420 0 0 {name=MP3
L=0.5
W=2
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l18 lab=CLEAR}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l19 lab=CLRL}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l20 lab=VDD}
T {L=0.5 keeps it weak like MP1, because a VCCD-level CLEAR leaves it 0.38 V of VSG at 1.98 V} 1160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -220 0 0 {name=MN3
L=0.15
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
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l21 lab=CLRL}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l22 lab=CLEAR}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l24 lab=VSS}
T {pulls CLRL low against MP3 whatever VCCD is; CLRL drives only the gate of MCLR in y_boost} 1160 -160 0 0 0.2 0.2 {}
