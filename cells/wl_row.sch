v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row gate and wordline driver} -200 -260 0 0 0.3 0.3 {}
T {nand3: EN (the timed input) nearest the output; 1.0 um stack for a ~30 ps fall into the driver} -200 -220 0 0 0.2 0.2 {}
T {driver: 3.0/1.5 um into C_word ~50 fF (32 pass gates and wire), ~70 ps rise at tt} 340 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -300 -130 0 0 {name=p2 lab=Q}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -300 -70 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -10 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPP W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=P}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=WLB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPQ W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=WLB}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPE W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=WLB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNE W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=WLB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNQ W=1.0 L=0.15 nf=1 mult=1
ad=0.21 as=0.21 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=N1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=N2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNP W=1.0 L=0.15 nf=1 mult=1
ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=N2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=P}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPD W=3.0 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=WLB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=WL}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MND W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l29 lab=WL}
C {devices/lab_pin.sym} 380 100 0 0 {name=l30 lab=WLB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l32 lab=VSS}
