v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -480 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -460 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 -440 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 -420 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=1 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_M3_t lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l_M3_g lab=mirror}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_M3_b2 lab=mirror}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_M3_bk lab=VDD}
T {W/L 20/1 holds VSG to 1.09 V (ss_cold)} -60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4 L=1 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_M4_t lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l_M4_g lab=mirror}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_M4_b2 lab=ota}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_M4_bk lab=VDD}
T {matches M3} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l_M2_t lab=mirror}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l_M2_g lab=INN}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l_M2_b2 lab=tail}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_M2_bk lab=VSS}
T {W/L 10/1 in weak inversion, 1.7 mV sigma with the load} -60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l_M1_t lab=ota}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l_M1_g lab=INP}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l_M1_b2 lab=tail}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l_M1_bk lab=VSS}
T {matches M2} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=2 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_M5_t lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_M5_g lab=VBN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_M5_b2 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_M5_bk lab=VSS}
T {fixed tail, 2 uA from VBN} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l_M6_t lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l_M6_g lab=ota}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l_M6_b2 lab=OUT}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l_M6_bk lab=VDD}
T {wide short pull-up lifts the trip point} 740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l_M7_t lab=OUT}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l_M7_g lab=ota}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l_M7_b2 lab=VSS}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l_M7_bk lab=VSS}
T {L=2 sets the trip 0.3 V over the tail} 740 10 0 0 0.2 0.2 {}
