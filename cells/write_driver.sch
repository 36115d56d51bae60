v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write driver: pulls BLB low for D=1, BL low for D=0, while WDEN is high} -360 -300 0 0 0.3 0.3 {}
T {data inverter: drives one 2 um stack gate} -300 -220 0 0 0.2 0.2 {}
T {stacks 2.0/0.15: 30 fF + 16 cells below 10% in ~270 ps at ss_cold} 60 -220 0 0 0.2 0.2 {}
T {WDEN device on the bitline side, so D cannot share charge onto a read} 60 -190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -350 0 0 {name=p2 lab=WDEN}
C {devices/iopin.sym} -200 -380 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -200 -350 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -290 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l3 lab=DB}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} -220 60 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} -180 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MNBW W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.42 pd=4.58 ps=4.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l10 lab=WDEN}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l11 lab=NB}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNBD W=2.0 L=0.15 nf=1 mult=1
ad=0.42 as=0.58 pd=4.42 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 80 60 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 120 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MNLW W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.42 pd=4.58 ps=4.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l17 lab=BL}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l18 lab=WDEN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 lab=NL}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNLD W=2.0 L=0.15 nf=1 mult=1
ad=0.42 as=0.58 pd=4.42 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 lab=NL}
C {devices/lab_pin.sym} 380 60 0 0 {name=l22 lab=DB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l24 lab=VSS}
