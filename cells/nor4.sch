v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor4 of four wordlines; 1.0 um pull-up stack, as the rise (last wordline off) sets ACC_OFF} -200 -420 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -360 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -330 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -300 0 0 {name=p3 lab=C}
C {devices/ipin.sym} -300 -270 0 0 {name=p4 lab=D}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -300 -210 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA W=1.0 L=0.15 nf=1 mult=1
ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=U1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB W=1.0 L=0.15 nf=1 mult=1
ad=0.21 as=0.21 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=U1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=U2}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPC W=1.0 L=0.15 nf=1 mult=1
ad=0.21 as=0.21 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=U2}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=U3}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=U3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 180 150 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 220 180 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 280 150 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 320 180 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 lab=C}
C {devices/lab_pin.sym} 420 180 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} 480 150 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 520 180 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 150 0 1 {name=l32 lab=VSS}
