v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch, transparent while LEN is high} -360 -300 0 0 0.3 0.3 {}
T {pass gate: minimum pair, drives only the storage node} -360 -240 0 0 0.2 0.2 {}
T {feedback: clocked inverter, off while transparent} 120 -240 0 0 0.2 0.2 {}
T {output: 2x inverter for the decoder or write-driver load (~10 fF)} 420 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -350 0 0 {name=p2 lab=LEN}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=LENB}
C {devices/opin.sym} -200 -380 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 -350 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -320 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 -100 0 0 {name=MTN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -130 0 1 {name=l1 lab=D}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l2 lab=LEN}
C {devices/lab_pin.sym} -240 -70 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} -240 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -260 100 0 0 {name=MTP W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 70 0 1 {name=l5 lab=D}
C {devices/lab_pin.sym} -280 100 0 0 {name=l6 lab=LENB}
C {devices/lab_pin.sym} -240 130 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} -240 100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MSP W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=XB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=XB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MFP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l18 lab=XB}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l19 lab=FP}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MFP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l21 lab=FP}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l22 lab=LEN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l23 lab=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l26 lab=LENB}
C {devices/lab_pin.sym} 220 90 0 1 {name=l27 lab=FN}
C {devices/lab_pin.sym} 220 60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MFN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l29 lab=FN}
C {devices/lab_pin.sym} 180 160 0 0 {name=l30 lab=XB}
C {devices/lab_pin.sym} 220 190 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 0 {name=MOP W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l34 lab=XB}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l35 lab=Q}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l37 lab=Q}
C {devices/lab_pin.sym} 440 100 0 0 {name=l38 lab=XB}
C {devices/lab_pin.sym} 480 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 480 100 0 1 {name=l40 lab=VSS}
