v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 decoder, true and complement outputs; static select lines, so minimum devices} -300 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -310 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=Y0}
C {devices/opin.sym} -200 -310 0 0 {name=p4 lab=Y1}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=Y2}
C {devices/opin.sym} -200 -250 0 0 {name=p6 lab=Y3}
C {devices/opin.sym} -100 -340 0 0 {name=p7 lab=Y0B}
C {devices/opin.sym} -100 -310 0 0 {name=p8 lab=Y1B}
C {devices/opin.sym} -100 -280 0 0 {name=p9 lab=Y2B}
C {devices/opin.sym} -100 -250 0 0 {name=p10 lab=Y3B}
C {devices/iopin.sym} 0 -340 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 0 -310 0 0 {name=p12 lab=VSS}
T {input inverters} -300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MPI0 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l3 lab=A0B}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l5 lab=A0B}
C {devices/lab_pin.sym} -320 100 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} -280 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -100 0 0 {name=MPI1 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -170 -100 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} -130 -70 0 1 {name=l11 lab=A1B}
C {devices/lab_pin.sym} -130 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 70 0 1 {name=l13 lab=A1B}
C {devices/lab_pin.sym} -170 100 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} -130 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -130 100 0 1 {name=l16 lab=VSS}
T {Y0: nand2 and inverter} 100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPA0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l22 lab=A1B}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l23 lab=Y0B}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPB0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 lab=A0B}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l27 lab=Y0B}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l29 lab=Y0B}
C {devices/lab_pin.sym} 80 100 0 0 {name=l30 lab=A1B}
C {devices/lab_pin.sym} 120 130 0 1 {name=l31 lab=M0}
C {devices/lab_pin.sym} 120 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNB0 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l33 lab=M0}
C {devices/lab_pin.sym} 80 200 0 0 {name=l34 lab=A0B}
C {devices/lab_pin.sym} 120 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPO0 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l38 lab=Y0B}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l39 lab=Y0}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNO0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l41 lab=Y0}
C {devices/lab_pin.sym} 280 100 0 0 {name=l42 lab=Y0B}
C {devices/lab_pin.sym} 320 130 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l44 lab=VSS}
T {Y1: nand2 and inverter} 400 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l52 lab=A1B}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l53 lab=Y1B}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l56 lab=A0}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l57 lab=Y1B}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l59 lab=Y1B}
C {devices/lab_pin.sym} 380 100 0 0 {name=l60 lab=A1B}
C {devices/lab_pin.sym} 420 130 0 1 {name=l61 lab=M1}
C {devices/lab_pin.sym} 420 100 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l63 lab=M1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l64 lab=A0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPO1 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l68 lab=Y1B}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l69 lab=Y1}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l71 lab=Y1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l72 lab=Y1B}
C {devices/lab_pin.sym} 620 130 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l74 lab=VSS}
T {Y2: nand2 and inverter} 700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l82 lab=A1}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l83 lab=Y2B}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l86 lab=A0B}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l87 lab=Y2B}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l89 lab=Y2B}
C {devices/lab_pin.sym} 680 100 0 0 {name=l90 lab=A1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l91 lab=M2}
C {devices/lab_pin.sym} 720 100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l93 lab=M2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l94 lab=A0B}
C {devices/lab_pin.sym} 720 230 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPO2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l98 lab=Y2B}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l99 lab=Y2}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNO2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l101 lab=Y2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l102 lab=Y2B}
C {devices/lab_pin.sym} 920 130 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l104 lab=VSS}
T {Y3: nand2 and inverter} 1000 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPA3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l112 lab=A1}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l113 lab=Y3B}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MPB3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l116 lab=A0}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l117 lab=Y3B}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l119 lab=Y3B}
C {devices/lab_pin.sym} 980 100 0 0 {name=l120 lab=A1}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l121 lab=M3}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNB3 W=0.42 L=0.15 nf=1 mult=1
ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l123 lab=M3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l124 lab=A0}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPO3 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l128 lab=Y3B}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l129 lab=Y3}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNO3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l131 lab=Y3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l132 lab=Y3B}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l134 lab=VSS}
