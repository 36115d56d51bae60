v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch enables: data latches open only for writes, code latches only for a new code} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -440 -450 0 0 {name=p1 lab=LENB}
C {devices/ipin.sym} -440 -420 0 0 {name=p2 lab=WE}
C {devices/ipin.sym} -440 -390 0 0 {name=p3 lab=C0}
C {devices/ipin.sym} -440 -360 0 0 {name=p4 lab=C1}
C {devices/ipin.sym} -440 -330 0 0 {name=p5 lab=C2}
C {devices/ipin.sym} -440 -300 0 0 {name=p6 lab=C3}
C {devices/ipin.sym} -440 -270 0 0 {name=p7 lab=CL0}
C {devices/ipin.sym} -440 -240 0 0 {name=p8 lab=CL1}
C {devices/ipin.sym} -440 -210 0 0 {name=p9 lab=CL2}
C {devices/ipin.sym} -440 -180 0 0 {name=p10 lab=CL3}
C {devices/opin.sym} -440 -150 0 0 {name=p11 lab=DLEN}
C {devices/opin.sym} -440 -120 0 0 {name=p12 lab=DLENB}
C {devices/opin.sym} -440 -90 0 0 {name=p13 lab=CLEN}
C {devices/opin.sym} -440 -60 0 0 {name=p14 lab=CLENB}
C {devices/iopin.sym} -440 -30 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -440 0 0 0 {name=p16 lab=VSS}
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
T {code: CLEN = LEN and (C differs from CL); compare and EQ at least size, as none of them moves after calibration} -100 -120 0 0 0.2 0.2 {}
T {bit 0: X0 = C0 xor CL0} -100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MCIP0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 20 0 0 {name=l34 lab=CL0}
C {devices/lab_pin.sym} 20 50 0 1 {name=l35 lab=CLB0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MCIN0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l37 lab=CLB0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l38 lab=CL0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MTN0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 1 {name=l41 lab=C0}
C {devices/lab_pin.sym} 100 120 0 0 {name=l42 lab=CLB0}
C {devices/lab_pin.sym} 140 150 0 1 {name=l43 lab=X0}
C {devices/lab_pin.sym} 140 120 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 20 0 0 {name=MTP0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l45 lab=C0}
C {devices/lab_pin.sym} 100 20 0 0 {name=l46 lab=CL0}
C {devices/lab_pin.sym} 140 50 0 1 {name=l47 lab=X0}
C {devices/lab_pin.sym} 140 20 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 20 0 0 {name=MXP0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l49 lab=CL0}
C {devices/lab_pin.sym} 220 20 0 0 {name=l50 lab=C0}
C {devices/lab_pin.sym} 260 50 0 1 {name=l51 lab=X0}
C {devices/lab_pin.sym} 260 20 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=MXN0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 90 0 1 {name=l53 lab=X0}
C {devices/lab_pin.sym} 220 120 0 0 {name=l54 lab=C0}
C {devices/lab_pin.sym} 260 150 0 1 {name=l55 lab=CLB0}
C {devices/lab_pin.sym} 260 120 0 1 {name=l56 lab=VSS}
T {bit 1: X1 = C1 xor CL1} 400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 20 0 0 {name=MCIP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 480 20 0 0 {name=l58 lab=CL1}
C {devices/lab_pin.sym} 520 50 0 1 {name=l59 lab=CLB1}
C {devices/lab_pin.sym} 520 20 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MCIN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 1 {name=l61 lab=CLB1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l62 lab=CL1}
C {devices/lab_pin.sym} 520 150 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 120 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 120 0 0 {name=MTN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 90 0 1 {name=l65 lab=C1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l66 lab=CLB1}
C {devices/lab_pin.sym} 640 150 0 1 {name=l67 lab=X1}
C {devices/lab_pin.sym} 640 120 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 20 0 0 {name=MTP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l69 lab=C1}
C {devices/lab_pin.sym} 600 20 0 0 {name=l70 lab=CL1}
C {devices/lab_pin.sym} 640 50 0 1 {name=l71 lab=X1}
C {devices/lab_pin.sym} 640 20 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 20 0 0 {name=MXP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -10 0 1 {name=l73 lab=CL1}
C {devices/lab_pin.sym} 720 20 0 0 {name=l74 lab=C1}
C {devices/lab_pin.sym} 760 50 0 1 {name=l75 lab=X1}
C {devices/lab_pin.sym} 760 20 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=MXN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 90 0 1 {name=l77 lab=X1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l78 lab=C1}
C {devices/lab_pin.sym} 760 150 0 1 {name=l79 lab=CLB1}
C {devices/lab_pin.sym} 760 120 0 1 {name=l80 lab=VSS}
T {bit 2: X2 = C2 xor CL2} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=MCIP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 980 20 0 0 {name=l82 lab=CL2}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l83 lab=CLB2}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MCIN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l85 lab=CLB2}
C {devices/lab_pin.sym} 980 120 0 0 {name=l86 lab=CL2}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 120 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l89 lab=C2}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l90 lab=CLB2}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l91 lab=X2}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 20 0 0 {name=MTP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l93 lab=C2}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l94 lab=CL2}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l95 lab=X2}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 20 0 0 {name=MXP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -10 0 1 {name=l97 lab=CL2}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l98 lab=C2}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l99 lab=X2}
C {devices/lab_pin.sym} 1260 20 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 120 0 0 {name=MXN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l101 lab=X2}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l102 lab=C2}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l103 lab=CLB2}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l104 lab=VSS}
T {bit 3: X3 = C3 xor CL3} 1400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 20 0 0 {name=MCIP3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l106 lab=CL3}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l107 lab=CLB3}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MCIN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l109 lab=CLB3}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l110 lab=CL3}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 120 0 0 {name=MTN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l113 lab=C3}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l114 lab=CLB3}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l115 lab=X3}
C {devices/lab_pin.sym} 1640 120 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1620 20 0 0 {name=MTP3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -10 0 1 {name=l117 lab=C3}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l118 lab=CL3}
C {devices/lab_pin.sym} 1640 50 0 1 {name=l119 lab=X3}
C {devices/lab_pin.sym} 1640 20 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 20 0 0 {name=MXP3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -10 0 1 {name=l121 lab=CL3}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l122 lab=C3}
C {devices/lab_pin.sym} 1760 50 0 1 {name=l123 lab=X3}
C {devices/lab_pin.sym} 1760 20 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 120 0 0 {name=MXN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l125 lab=X3}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l126 lab=C3}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l127 lab=CLB3}
C {devices/lab_pin.sym} 1760 120 0 1 {name=l128 lab=VSS}
T {EQ: no bit differs} -100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MEP0 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l130 lab=X0}
C {devices/lab_pin.sym} 20 350 0 1 {name=l131 lab=E1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MEN0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l133 lab=EQ}
C {devices/lab_pin.sym} -20 440 0 0 {name=l134 lab=X0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 320 0 0 {name=MEP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.0882 pd=1.26 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 290 0 1 {name=l137 lab=E1}
C {devices/lab_pin.sym} 100 320 0 0 {name=l138 lab=X1}
C {devices/lab_pin.sym} 140 350 0 1 {name=l139 lab=E2}
C {devices/lab_pin.sym} 140 320 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 440 0 0 {name=MEN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 410 0 1 {name=l141 lab=EQ}
C {devices/lab_pin.sym} 100 440 0 0 {name=l142 lab=X1}
C {devices/lab_pin.sym} 140 470 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 140 440 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 320 0 0 {name=MEP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.0882 pd=1.26 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 1 {name=l145 lab=E2}
C {devices/lab_pin.sym} 220 320 0 0 {name=l146 lab=X2}
C {devices/lab_pin.sym} 260 350 0 1 {name=l147 lab=E3}
C {devices/lab_pin.sym} 260 320 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 440 0 0 {name=MEN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 410 0 1 {name=l149 lab=EQ}
C {devices/lab_pin.sym} 220 440 0 0 {name=l150 lab=X2}
C {devices/lab_pin.sym} 260 470 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 260 440 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MEP3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 1 {name=l153 lab=E3}
C {devices/lab_pin.sym} 340 320 0 0 {name=l154 lab=X3}
C {devices/lab_pin.sym} 380 350 0 1 {name=l155 lab=EQ}
C {devices/lab_pin.sym} 380 320 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MEN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 1 {name=l157 lab=EQ}
C {devices/lab_pin.sym} 340 440 0 0 {name=l158 lab=X3}
C {devices/lab_pin.sym} 380 470 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 380 440 0 1 {name=l160 lab=VSS}
T {nor: LENB's rise closes the 4 code latches (about 8 fF); 0.84 um pull-up stack and 0.64 um CLENB fall, so that a new code passes within 0.65 ns at ss_cold} 600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MKPL W=0.84 L=0.15 nf=1 mult=1
ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 680 320 0 0 {name=l162 lab=LENB}
C {devices/lab_pin.sym} 720 350 0 1 {name=l163 lab=KP}
C {devices/lab_pin.sym} 720 320 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MKPE W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l165 lab=KP}
C {devices/lab_pin.sym} 680 400 0 0 {name=l166 lab=EQ}
C {devices/lab_pin.sym} 720 430 0 1 {name=l167 lab=CLEN}
C {devices/lab_pin.sym} 720 400 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MKNL W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l169 lab=CLEN}
C {devices/lab_pin.sym} 680 500 0 0 {name=l170 lab=LENB}
C {devices/lab_pin.sym} 720 530 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 720 500 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 500 0 0 {name=MKNE W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 470 0 1 {name=l173 lab=CLEN}
C {devices/lab_pin.sym} 800 500 0 0 {name=l174 lab=EQ}
C {devices/lab_pin.sym} 840 530 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 840 500 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MKBP W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 980 320 0 0 {name=l178 lab=CLEN}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l179 lab=CLENB}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MKBN W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l181 lab=CLENB}
C {devices/lab_pin.sym} 980 440 0 0 {name=l182 lab=CLEN}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l184 lab=VSS}
