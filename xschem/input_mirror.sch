v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -460 0 0 {name=p1 lab=IIN}
C {devices/opin.sym} 40 -420 0 0 {name=p2 lab=Z}
C {devices/ipin.sym} 40 -380 0 0 {name=p3 lab=VCASN}
C {devices/ipin.sym} 40 -360 0 0 {name=p6 lab=LTAH}
C {devices/ipin.sym} 40 -340 0 0 {name=p7 lab=WTAH}
C {devices/iopin.sym} 40 -320 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MP1
L=2
W=240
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
C {devices/lab_pin.sym} 280 -420 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l3 lab=D}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 lab=VDD}
T {480 um2 for matching, W/L 120 leaves MN0
0.12 V at 20 uA, ss_cold} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MP2
L=2
W=240
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l7 lab=Z}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l8 lab=VDD}
T {240/2 as MP1 and interdigitated with it, 480 um2 each for the offset row} 660 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MN0
L=1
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
C {devices/lab_pin.sym} 320 -250 0 1 {name=l9 lab=C}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l10 lab=VCASN}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l11 lab=IIN}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l12 lab=VSS}
T {20/1 at the density of the bias tree's M44, so VCASN tracks its VGS and the pin sits near 0.25 V at 10 uA} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MSW
L=0.15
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
C {devices/lab_pin.sym} 320 50 0 1 {name=l_MSW_t lab=D}
C {devices/lab_pin.sym} 280 80 0 0 {name=l_MSW_g lab=WTAH}
C {devices/lab_pin.sym} 320 110 0 1 {name=l_MSW_b lab=C}
C {devices/lab_pin.sym} 320 80 0 1 {name=l_MSW_k lab=VSS}
T {WTA: MN0 into the diode MP1, 0.15 kohm, 3 mV of MN0's 0.12 V at 20 uA and ss_cold} 360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MSL
L=0.15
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
C {devices/lab_pin.sym} 720 50 0 1 {name=l_MSL_t lab=Z}
C {devices/lab_pin.sym} 680 80 0 0 {name=l_MSL_g lab=LTAH}
C {devices/lab_pin.sym} 720 110 0 1 {name=l_MSL_b lab=C}
C {devices/lab_pin.sym} 720 80 0 1 {name=l_MSL_k lab=VSS}
T {LTA: MN0 sinks Z itself, so the pin current reaches Z with no mirror error. Sized as MSW} 760 0 0 0 0.2 0.2 {}
