v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitline precharge and equaliser, on while PRE_B is low} -360 -300 0 0 0.3 0.3 {}
T {pull-ups 1.0/0.15: a 0 V line back in ~1.0 ns at ss_cold} -260 -200 0 0 0.2 0.2 {}
T {equaliser 0.5: half width, only shares the split} 160 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=PRE_B}
C {devices/iopin.sym} -200 -380 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MPL W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=PRE_B}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 lab=BL}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=PRE_B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MEQ W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=PRE_B}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
