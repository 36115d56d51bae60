v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6t cell, q high stores 1} -360 -300 0 0 0.3 0.3 {}
T {pass gates 0.42/1.52 (make size): long, so that one delay-line code adds 53 to 85 mV of split
at every corner; the read current is C_bit x split / tap step} -360 -240 0 0 0.2 0.2 {}
T {pull-ups 0.42/1.49: pull-up ratio 1.02, at most 1.026 for a write
with the bitline at 0.30 V at ff_hot, 3 sigma} -120 -240 0 0 0.2 0.2 {}
T {pull-downs 0.82/0.15: from the mismatch allowance; cell ratio 19.8,
at least 5.2 for a 10% storage-node rise at ss_cold} -120 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 -380 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -350 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MPG1 W=0.42 L=1.52 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPU1 W=0.42 L=1.49 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l7 lab=Q}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=MPD1 W=0.82 L=0.15 nf=1 mult=1
ad=0.2378 as=0.2378 pd=2.22 ps=2.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} -120 100 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} -80 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -80 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPU2 W=0.42 L=1.49 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l15 lab=QB}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MPD2 W=0.82 L=0.15 nf=1 mult=1
ad=0.2378 as=0.2378 pd=2.22 ps=2.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l17 lab=QB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 120 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MPG2 W=0.42 L=1.52 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l24 lab=VSS}
