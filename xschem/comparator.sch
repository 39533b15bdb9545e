v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -540 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -500 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -460 0 0 {name=p6 lab=VSS}
T {OTA} -120 -460 0 0 0.35 0.35 {}
T {INVERTER} 540 -460 0 0 0.35 0.35 {}
N -20 -380 220 -380 {lab=VDD}
N 220 -380 620 -380 {lab=VDD}
N -20 -380 -20 -330 {lab=VDD}
N 220 -380 220 -330 {lab=VDD}
N 620 -380 620 -330 {lab=VDD}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l1 lab=VDD}
N 100 80 100 120 {lab=VSS}
N 100 120 620 120 {lab=VSS}
N 620 -70 620 120 {lab=VSS}
C {devices/lab_pin.sym} 100 120 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 1 {name=M3
L=1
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
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VDD}
T {diode of the 1:1 load, W/L 20/1
holds VSG to 1.09 V at ss_cold} -420 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4
L=1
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
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=VDD}
T {20/1 as M3, a 1:1 load} 260 -350 0 0 0.2 0.2 {}
N 20 -300 100 -300 {lab=mirror}
N 100 -300 180 -300 {lab=mirror}
N 100 -300 100 -220 {lab=mirror}
N -20 -220 100 -220 {lab=mirror}
N -20 -270 -20 -220 {lab=mirror}
N -20 -220 -20 -130 {lab=mirror}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 lab=mirror}
C {sky130_fd_pr/nfet_01v8.sym} -40 -100 0 0 {name=M2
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
C {devices/lab_pin.sym} -60 -100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l7 lab=VSS}
T {W/L 10/1 in weak inversion, 1.7 mV sigma with the load.
INP drains into the diode, so the output's swing
kicks VTH through M1 and not z} -420 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 1 {name=M1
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
C {devices/lab_pin.sym} 260 -100 0 1 {name=l8 lab=INN}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l9 lab=VSS}
T {10/1 as M2, so the pair
trips with INP at INN} 300 -90 0 0 0.2 0.2 {}
N 220 -270 220 -200 {lab=ota}
N 220 -200 220 -130 {lab=ota}
N 220 -200 560 -200 {lab=ota}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l10 lab=ota}
N -20 -70 -20 -20 {lab=tail}
N 220 -70 220 -20 {lab=tail}
N -20 -20 100 -20 {lab=tail}
N 100 -20 220 -20 {lab=tail}
N 100 -20 100 20 {lab=tail}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l11 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 80 50 0 0 {name=M5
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
C {devices/lab_pin.sym} 60 50 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 100 50 0 1 {name=l13 lab=VSS}
T {8/2 as a tail,
so VBN gives it 2 uA} 140 20 0 0 0.2 0.2 {}
N 560 -300 560 -200 {lab=ota}
N 560 -200 560 -100 {lab=ota}
N 560 -300 580 -300 {lab=ota}
N 560 -100 580 -100 {lab=ota}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6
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
C {devices/lab_pin.sym} 620 -300 0 1 {name=l14 lab=VDD}
T {wide short pull-up
lifts the trip point} 660 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M7
L=2
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l15 lab=VSS}
T {L=2 sets the trip
0.3 V over the tail} 660 -60 0 0 0.2 0.2 {}
N 620 -270 620 -200 {lab=outb}
N 620 -200 620 -130 {lab=outb}
N 620 -200 760 -200 {lab=outb}
N 760 -300 760 -200 {lab=outb}
N 760 -200 760 -100 {lab=outb}
N 760 -300 780 -300 {lab=outb}
N 760 -100 780 -100 {lab=outb}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l16 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M8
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
C {devices/lab_pin.sym} 820 -300 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l18 lab=VDD}
T {minimum inverter, restores the
output's sense for the flop} 860 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l19 lab=VSS}
T {minimum pull-down of the output inverter,
it drives one flop input} 860 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l20 lab=VSS}
N 820 -270 820 -200 {lab=OUT}
N 820 -200 820 -130 {lab=OUT}
N 820 -200 900 -200 {lab=OUT}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l21 lab=OUT}
