v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=Z}
C {devices/ipin.sym} 40 -660 0 0 {name=p2 lab=ZG}
C {devices/iopin.sym} 40 -620 0 0 {name=p3 lab=X}
C {devices/iopin.sym} 40 -580 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} 40 -540 0 0 {name=p5 lab=VMCG}
C {devices/ipin.sym} 40 -500 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} 40 -460 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} 40 -420 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 40 -380 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M1
L=5
W=9.8
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l1 lab=Z}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l2 lab=Y}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l4 lab=VSS}
T {49 um2 for matching, L=5 sets R_z for
about 7 us on z at 2 uA} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -460 0 0 {name=M2
L=1
W=10
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -490 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 540 -460 0 0 {name=l6 lab=ZG}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l8 lab=VSS}
T {fixed size follower} 620 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -460 0 0 {name=MCG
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
C {devices/lab_pin.sym} 840 -490 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l10 lab=VMCG}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l12 lab=VSS}
T {fixed size} 880 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -160 0 0 {name=MTAIL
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
C {devices/lab_pin.sym} 580 -190 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l16 lab=VSS}
T {fixed size, 2 uA} 620 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -700 0 0 {name=MICG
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
C {devices/lab_pin.sym} 840 -730 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 840 -670 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 840 -700 0 1 {name=l20 lab=VDD}
T {fixed size, IbCG about 60 nA} 880 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -680 0 0 {name=RC
W=0.35
L=400
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1080 -710 0 1 {name=l21 lab=Z}
C {devices/lab_pin.sym} 1080 -650 0 1 {name=l22 lab=ZC}
C {devices/lab_pin.sym} 1060 -680 0 0 {name=l23 lab=VSS}
T {about 400 kohm, moves the Miller zero
into the left half plane near crossover} 1120 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -420 0 0 {name=CC model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -450 0 1 {name=l24 lab=ZC}
C {devices/lab_pin.sym} 1080 -390 0 1 {name=l25 lab=Y}
T {0.5 pF, bottom plate on Y,
the least that keeps the loop margin} 1120 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -420 0 0 {name=CZ model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -450 0 1 {name=l26 lab=Z}
C {devices/lab_pin.sym} 1340 -390 0 1 {name=l27 lab=VSS}
T {0.25 pF, holds Z against supply edges
that RC would otherwise pass} 1380 -480 0 0 0.2 0.2 {}
