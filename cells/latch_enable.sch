v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch enables: data latches open only for writes} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -440 -450 0 0 {name=p1 lab=LENB}
C {devices/ipin.sym} -440 -420 0 0 {name=p2 lab=WE}
C {devices/opin.sym} -440 -390 0 0 {name=p3 lab=DLEN}
C {devices/opin.sym} -440 -360 0 0 {name=p4 lab=DLENB}
C {devices/iopin.sym} -440 -330 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -440 -300 0 0 {name=p6 lab=VSS}
T {data: DLEN = LEN and WE; WE is the request of the access presented} -100 -520 0 0 0.2 0.2 {}
T {WE inverter: least size, it moves with WE on every access} -100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MWP W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=WEB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MWN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=WEB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=WE}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {nor: LENB's rise closes 16 data latches (about 30 fF), 0.64 um as the timing cell's LEN driver; 1.28 um pull-up stack, so that a late WE still opens them} 200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MDPL W=1.28 L=0.15 nf=1 mult=1
ad=0.2688 as=0.3712 pd=2.98 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l10 lab=LENB}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l11 lab=DP}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MDPW W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.2688 pd=3.14 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l13 lab=DP}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l14 lab=WEB}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l15 lab=DLEN}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MDNL W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l17 lab=DLEN}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l18 lab=LENB}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 0 {name=MDNW W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l21 lab=DLEN}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l22 lab=WEB}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l24 lab=VSS}
T {DLENB: 1.28 um rise turns the pass pfets off, as LENB's driver; 0.64 um fall opens} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MDBP W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l26 lab=DLEN}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l27 lab=DLENB}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MDBN W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l29 lab=DLENB}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l30 lab=DLEN}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l32 lab=VSS}
