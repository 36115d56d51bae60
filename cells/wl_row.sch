v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row gate and wordline driver} -200 -260 0 0 0.3 0.3 {}
T {nand2: P is the timed input (the predecode line gated by the wordline enable), so it is nearest the output;
3 um stack for the rise, 6 um pull-up on P for the fall (the wordline must close within 120 ps of SAE)} -200 -220 0 0 0.2 0.2 {}
T {driver: 12/10 um into C_word about 200 fF (32 long pass gates and wire); the wide pull-down closes the wordline} 340 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -300 -130 0 0 {name=p2 lab=Q}
C {devices/opin.sym} -300 -70 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -10 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPP W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNQ W=3.0 L=0.15 nf=1 mult=1
ad=0.63 as=0.87 pd=6.42 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=NQ}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNP W=3.0 L=0.15 nf=1 mult=1
ad=0.87 as=0.63 pd=6.58 ps=6.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=WLB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=P}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=NQ}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPD W=12.0 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=WLB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 lab=WL}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MND W=10.0 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l29 lab=WL}
C {devices/lab_pin.sym} 380 100 0 0 {name=l30 lab=WLB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l32 lab=VSS}
