v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=X}
C {devices/iopin.sym} 40 -660 0 0 {name=p2 lab=Y}
C {devices/ipin.sym} 40 -620 0 0 {name=p3 lab=VMCG}
C {devices/ipin.sym} 40 -580 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} 40 -560 0 0 {name=p7 lab=WTAH}
C {devices/ipin.sym} 40 -545 0 0 {name=p8 lab=CLRL}
C {devices/iopin.sym} 40 -530 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -500 0 0 {name=p6 lab=VSS}
T {SENSE} 260 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MLOAD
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=sense}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 lab=sense}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 lab=VDD}
T {short, so sense stays 0.15 V
above x at ss_cold} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MSENSE
L=2
W=16
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l5 lab=sense}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l6 lab=VMCG}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l8 lab=VSS}
T {eight MCG wide, 0.65 uA at steady x} 360 -310 0 0 0.2 0.2 {}
T {THRESHOLD} 560 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -500 0 0 {name=MCOPY
L=0.5
W=32
nf=16
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -530 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 640 -500 0 0 {name=l10 lab=sense}
C {devices/lab_pin.sym} 680 -470 0 1 {name=l11 lab=drive}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l12 lab=VDD}
T {16 MLOAD fingers, ten times MREF at steady x,
so the boost starts 70 to 90 mV above it} 720 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -250 0 0 {name=MREF
L=4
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
C {devices/lab_pin.sym} 680 -280 0 1 {name=l13 lab=drive}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l16 lab=VSS}
T {a quarter of the 1 uA reference, the whole of it in LTA,
where IbCG and so MSENSE are a quarter too: the same ratio,
the same threshold} 720 -330 0 0 0.2 0.2 {}
T {OUTPUT} 1060 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MDIODE
L=1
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
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l18 lab=drive}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l19 lab=drive}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l20 lab=VDD}
T {2/1 as one MOUT finger, so MOUT copies it 1:1 and MOUTB three times} 1160 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MOUT
L=1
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
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l22 lab=drive}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l24 lab=VDD}
T {one finger, alone in LTA: a quarter of a quarter reference, about
0.25 uA into y; two fingers made the LTA loop ring} 1160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=MREFB
L=4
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
C {devices/lab_pin.sym} 680 -110 0 1 {name=l30 lab=ref_wta}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l31 lab=VBN}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l33 lab=VSS}
T {6/4, three times MREF, the other three quarters of the reference in WTA} 720 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MSWR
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
C {devices/lab_pin.sym} 920 -110 0 1 {name=l34 lab=drive}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l35 lab=WTAH}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l36 lab=ref_wta}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l37 lab=VSS}
T {WTA: in series with the drain of MREFB, about 1 mV across it} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -80 0 0 {name=MOUTB
L=1
W=6
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l39 lab=drive}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l40 lab=out_wta}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l41 lab=VDD}
T {three times MOUT in one device, WTA only, near 3.9 uA into y at full boost at tt and ff_hot.
At ss_cold MSWB's gate drive fails above y = 0.7 V, and y at 0.8 V gets about 1.4 uA.
One 6/1 device, because W=6 in three fingers falls in a model bin that ngspice refuses} 1160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MSWB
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
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l42 lab=out_wta}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l43 lab=WTAH}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l44 lab=Y}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l45 lab=VSS}
T {WTA: in series with the drain of MOUTB} 1460 -140 0 0 0.2 0.2 {}
T {CLEAR} 1700 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -500 0 0 {name=MCLR
L=0.5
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
C {devices/lab_pin.sym} 1760 -530 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1720 -500 0 0 {name=l47 lab=CLRL}
C {devices/lab_pin.sym} 1760 -470 0 1 {name=l48 lab=Y}
C {devices/lab_pin.sym} 1760 -500 0 1 {name=l49 lab=VDD}
T {switch from VDD onto y while CLRL is low, sized to outrun the tails' summed current
through MCG many times over; L=0.5 keeps its leakage into y at ff_hot well under IbCG} 1800 -580 0 0 0.2 0.2 {}
