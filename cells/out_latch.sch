v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output latch: Q is pulled only while SAE is high, Q = 1 when SOB falls} -360 -460 0 0 0.3 0.3 {}
T {input inverters 1.0/0.5: equal SA loads, threshold near 0.45 VDD,} -360 -320 0 0 0.2 0.2 {}
T {under the winning side's dip (0.65 VDD or more)} -360 -295 0 0 0.2 0.2 {}
T {pull-down 1.5/1.5 on SO low: SAE next to Q, so SON moving in writes cannot share charge onto Q} 60 -320 0 0 0.2 0.2 {}
T {pull-up 3.0 on SOB low, gated by a NAND of SAE and SOBN, with SOBN nearest NS as the late input} 460 -350 0 0 0.2 0.2 {}
T {NAND nfets 1.5 for the pull-up's gate, pfets minimum: they only restore NS} 460 -320 0 0 0.2 0.2 {}
T {keeper: minimum, feedback 0.3 long, overpowered by either path} 60 180 0 0 0.2 0.2 {}
T {Q is the latch node: both paths sized for a buffer input + 10 fF + bridge} 760 -260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -540 0 0 {name=p1 lab=SO}
C {devices/ipin.sym} -400 -510 0 0 {name=p2 lab=SOB}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -250 -540 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -250 -510 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -250 -480 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=MPA W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l2 lab=SO}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l3 lab=SON}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l5 lab=SON}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l6 lab=SO}
C {devices/lab_pin.sym} -280 -10 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 -40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 60 0 0 {name=MPB W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -320 60 0 0 {name=l10 lab=SOB}
C {devices/lab_pin.sym} -280 90 0 1 {name=l11 lab=SOBN}
C {devices/lab_pin.sym} -280 60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 180 0 0 {name=MNB W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 150 0 1 {name=l13 lab=SOBN}
C {devices/lab_pin.sym} -320 180 0 0 {name=l14 lab=SOB}
C {devices/lab_pin.sym} -280 210 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -280 180 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=MNQE W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.315 pd=3.58 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l17 lab=Q}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l19 lab=XQ}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MNQD W=1.5 L=0.15 nf=1 mult=1
ad=0.315 as=0.435 pd=3.42 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l21 lab=XQ}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l22 lab=SON}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -180 0 0 {name=MPNE W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -210 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l27 lab=NS}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MPND W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l30 lab=SOBN}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l31 lab=NS}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MNND W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.315 pd=3.58 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l33 lab=NS}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l34 lab=SOBN}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l35 lab=XN}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MNNE W=1.5 L=0.15 nf=1 mult=1
ad=0.315 as=0.435 pd=3.42 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 1 {name=l37 lab=XN}
C {devices/lab_pin.sym} 480 40 0 0 {name=l38 lab=SAE}
C {devices/lab_pin.sym} 520 70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MPQ W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l42 lab=NS}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l43 lab=Q}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPK W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 210 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 80 240 0 0 {name=l46 lab=Q}
C {devices/lab_pin.sym} 120 270 0 1 {name=l47 lab=QK}
C {devices/lab_pin.sym} 120 240 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MNK W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l49 lab=QK}
C {devices/lab_pin.sym} 80 360 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 120 390 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 120 360 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MPF W=0.42 L=0.3 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 380 240 0 0 {name=l54 lab=QK}
C {devices/lab_pin.sym} 420 270 0 1 {name=l55 lab=Q}
C {devices/lab_pin.sym} 420 240 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MNF W=0.42 L=0.3 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l57 lab=Q}
C {devices/lab_pin.sym} 380 360 0 0 {name=l58 lab=QK}
C {devices/lab_pin.sym} 420 390 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 420 360 0 1 {name=l60 lab=VSS}
