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
C {devices/ipin.sym} 40 -440 0 0 {name=p10 lab=VPARK}
C {devices/ipin.sym} 40 -420 0 0 {name=p11 lab=VSNK}
C {devices/ipin.sym} 40 -400 0 0 {name=p12 lab=LTAH}
C {devices/ipin.sym} 40 -380 0 0 {name=p13 lab=WTAH}
C {devices/iopin.sym} 40 -360 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 40 -340 0 0 {name=p9 lab=VSS}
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
C {devices/lab_pin.sym} 280 -160 0 0 {name=l2 lab=G1}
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
T {10/1 puts the winner's z 0.77 V over x, which leaves MP2 0.45 V at ss_cold} 620 -520 0 0 0.2 0.2 {}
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
T {L=2 gives gm ro near 130 at IbCG, and 2/2 is the unit that the replica copies} 880 -520 0 0 0.2 0.2 {}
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
T {8/2, the bias tree's 2 uA unit, since narrower devices at L=2 are 13 to 20 percent off per um} 620 -220 0 0 0.2 0.2 {}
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
T {0.42/8, the VBP diode's unit, gives IbCG near 60 nA with 1.9 Gohm on Y, twenty times MCG's ro} 880 -760 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -420 0 0 {name=CXY model=cap_mim_m3_1 W=7.45 L=7.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -450 0 1 {name=l28 lab=X}
C {devices/lab_pin.sym} 1600 -390 0 1 {name=l29 lab=Y}
T {0.11 pF, bottom plate on Y, nine put 1 pF across MCG,
whose zero near 2 MHz holds the margin with the losers deep in triode} 1640 -480 0 0 0.2 0.2 {}
T {LOSER-TAKE-ALL PART} 300 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MG1N
L=0.15
W=20
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_MG1N_t lab=Y}
C {devices/lab_pin.sym} 280 300 0 0 {name=l_MG1N_g lab=WTAH}
C {devices/lab_pin.sym} 320 330 0 1 {name=l_MG1N_b lab=G1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l_MG1N_k lab=VSS}
T {WTA: Y onto the M1 gate, 19 kohm at ss_cold, a pole near 31 MHz with M1's gate} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=MG1P
L=0.15
W=20
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 270 0 1 {name=l_MG1P_t lab=Y}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MG1P_g lab=LTAH}
C {devices/lab_pin.sym} 580 330 0 1 {name=l_MG1P_b lab=G1}
C {devices/lab_pin.sym} 580 300 0 1 {name=l_MG1P_k lab=VDD}
T {p-channel half of the pass gate, so the M1 gate follows Y over its whole swing; W=20 as MG1N} 620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 0 {name=MG1OFF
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
C {devices/lab_pin.sym} 840 270 0 1 {name=l_MG1OFF_t lab=G1}
C {devices/lab_pin.sym} 800 300 0 0 {name=l_MG1OFF_g lab=LTAH}
C {devices/lab_pin.sym} 840 330 0 1 {name=l_MG1OFF_b lab=VSS}
C {devices/lab_pin.sym} 840 300 0 1 {name=l_MG1OFF_k lab=VSS}
T {LTA: holds M1 off, small since a gate line carries no DC current} 880 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M1P
L=1
W=360
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l_M1P_t lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l_M1P_g lab=G1P}
C {devices/lab_pin.sym} 320 630 0 1 {name=l_M1P_b lab=DP}
C {devices/lab_pin.sym} 320 600 0 1 {name=l_M1P_k lab=VDD}
T {360 um2 for 1.1 percent as a pair; VSG 1.09 V at 25 uA, ss_cold, keeps Y at 0.4 V} 360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MPD
L=0.25
W=40
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=l_MPD_t lab=DP}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MPD_g lab=WTAH}
C {devices/lab_pin.sym} 580 630 0 1 {name=l_MPD_b lab=Z}
C {devices/lab_pin.sym} 580 600 0 1 {name=l_MPD_k lab=VDD}
T {drain switch, on in LTA: L=0.25 keeps its leakage off Z in WTA at ff_hot (L=0.15 halved the WTA separation there), and W=40 leaves R_z in LTA at 2 uA near that of WTA} 620 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=MPG
L=0.15
W=20
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 570 0 1 {name=l_MPG_t lab=G1P}
C {devices/lab_pin.sym} 800 600 0 0 {name=l_MPG_g lab=LTAH}
C {devices/lab_pin.sym} 840 630 0 1 {name=l_MPG_b lab=Y}
C {devices/lab_pin.sym} 840 600 0 1 {name=l_MPG_k lab=VSS}
T {LTA: Y onto the M1P gate, under 0.6 kohm against its 1.3 pF} 880 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MPK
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
C {devices/lab_pin.sym} 1100 570 0 1 {name=l_MPK_t lab=G1P}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MPK_g lab=WTAH}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l_MPK_b lab=VPARK}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l_MPK_k lab=VSS}
T {WTA: parks the M1P gate at VPARK, near 0.6 uA of M1P current and under every input, so a change into LTA starts with the common current low. At 2/0.15 the parked gate settles in 0.17 us at ff_hot} 1140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 600 0 0 {name=MSNK
L=4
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
C {devices/lab_pin.sym} 1360 570 0 1 {name=l_MSNK_t lab=Z}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l_MSNK_g lab=VSNK}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l_MSNK_b lab=VSS}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l_MSNK_k lab=VSS}
T {LTA sink, half a tail unit on VSNK, 1.3 to 1.5 uA at the winner's z, 32 um2 so it adds 0.2 percent to the offset} 1400 520 0 0 0.2 0.2 {}
