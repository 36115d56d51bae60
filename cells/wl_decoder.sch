v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline decoder: static 2+2 predecode; the wordline enable (WLENB, active low) gates the four low predecode lines
(PE = P and WLEN, NOR2 of P_B and WLENB), and each row is a NAND2 of PE and Q into its driver; row 15 is farthest from the sense amplifiers} -100 -320 0 0 0.3 0.3 {}
T {WLANY: high while any wordline is on, sensed on the wordlines themselves so ACC_OFF waits for the real fall} 700 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=WLENB}
C {devices/opin.sym} -250 -400 0 0 {name=p6 lab=WL0}
C {devices/opin.sym} -250 -370 0 0 {name=p7 lab=WL1}
C {devices/opin.sym} -250 -340 0 0 {name=p8 lab=WL2}
C {devices/opin.sym} -250 -310 0 0 {name=p9 lab=WL3}
C {devices/opin.sym} -250 -280 0 0 {name=p10 lab=WL4}
C {devices/opin.sym} -250 -250 0 0 {name=p11 lab=WL5}
C {devices/opin.sym} -250 -220 0 0 {name=p12 lab=WL6}
C {devices/opin.sym} -250 -190 0 0 {name=p13 lab=WL7}
C {devices/opin.sym} -150 -400 0 0 {name=p14 lab=WL8}
C {devices/opin.sym} -150 -370 0 0 {name=p15 lab=WL9}
C {devices/opin.sym} -150 -340 0 0 {name=p16 lab=WL10}
C {devices/opin.sym} -150 -310 0 0 {name=p17 lab=WL11}
C {devices/opin.sym} -150 -280 0 0 {name=p18 lab=WL12}
C {devices/opin.sym} -150 -250 0 0 {name=p19 lab=WL13}
C {devices/opin.sym} -150 -220 0 0 {name=p20 lab=WL14}
C {devices/opin.sym} -150 -190 0 0 {name=p21 lab=WL15}
C {devices/opin.sym} -50 -400 0 0 {name=p22 lab=WLANY}
C {devices/iopin.sym} -50 -370 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -50 -340 0 0 {name=p24 lab=VSS}
C {dec2.sym} 0 0 0 0 {name=xplo}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 lab=A0}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=A1}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l3 lab=P0}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l4 lab=P1}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l5 lab=P2}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l6 lab=P3}
C {devices/lab_pin.sym} 80 10 0 1 {name=l7 lab=P0B}
C {devices/lab_pin.sym} 80 30 0 1 {name=l8 lab=P1B}
C {devices/lab_pin.sym} 80 50 0 1 {name=l9 lab=P2B}
C {devices/lab_pin.sym} 80 70 0 1 {name=l10 lab=P3B}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 0 100 0 0 {name=l12 lab=VSS}
C {dec2.sym} 0 300 0 0 {name=xphi}
C {devices/lab_pin.sym} -80 280 0 0 {name=l13 lab=A2}
C {devices/lab_pin.sym} -80 320 0 0 {name=l14 lab=A3}
C {devices/lab_pin.sym} 80 230 0 1 {name=l15 lab=Q0}
C {devices/lab_pin.sym} 80 250 0 1 {name=l16 lab=Q1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l17 lab=Q2}
C {devices/lab_pin.sym} 80 290 0 1 {name=l18 lab=Q3}
C {devices/lab_pin.sym} 80 310 0 1 {name=l19 lab=Q0B}
C {devices/lab_pin.sym} 80 330 0 1 {name=l20 lab=Q1B}
C {devices/lab_pin.sym} 80 350 0 1 {name=l21 lab=Q2B}
C {devices/lab_pin.sym} 80 370 0 1 {name=l22 lab=Q3B}
C {devices/lab_pin.sym} 0 200 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 0 400 0 0 {name=l24 lab=VSS}
C {wl_row.sym} 400 0 0 0 {name=xr0}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l25 lab=PE0}
C {devices/lab_pin.sym} 340 0 0 0 {name=l26 lab=Q0}
C {devices/lab_pin.sym} 460 0 0 1 {name=l28 lab=WL0}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 400 50 0 0 {name=l30 lab=VSS}
C {wl_row.sym} 400 120 0 0 {name=xr1}
C {devices/lab_pin.sym} 340 100 0 0 {name=l31 lab=PE1}
C {devices/lab_pin.sym} 340 120 0 0 {name=l32 lab=Q0}
C {devices/lab_pin.sym} 460 120 0 1 {name=l34 lab=WL1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 400 170 0 0 {name=l36 lab=VSS}
C {wl_row.sym} 400 240 0 0 {name=xr2}
C {devices/lab_pin.sym} 340 220 0 0 {name=l37 lab=PE2}
C {devices/lab_pin.sym} 340 240 0 0 {name=l38 lab=Q0}
C {devices/lab_pin.sym} 460 240 0 1 {name=l40 lab=WL2}
C {devices/lab_pin.sym} 400 190 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 400 290 0 0 {name=l42 lab=VSS}
C {wl_row.sym} 400 360 0 0 {name=xr3}
C {devices/lab_pin.sym} 340 340 0 0 {name=l43 lab=PE3}
C {devices/lab_pin.sym} 340 360 0 0 {name=l44 lab=Q0}
C {devices/lab_pin.sym} 460 360 0 1 {name=l46 lab=WL3}
C {devices/lab_pin.sym} 400 310 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 400 410 0 0 {name=l48 lab=VSS}
C {wl_row.sym} 400 480 0 0 {name=xr4}
C {devices/lab_pin.sym} 340 460 0 0 {name=l49 lab=PE0}
C {devices/lab_pin.sym} 340 480 0 0 {name=l50 lab=Q1}
C {devices/lab_pin.sym} 460 480 0 1 {name=l52 lab=WL4}
C {devices/lab_pin.sym} 400 430 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 400 530 0 0 {name=l54 lab=VSS}
C {wl_row.sym} 400 600 0 0 {name=xr5}
C {devices/lab_pin.sym} 340 580 0 0 {name=l55 lab=PE1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l56 lab=Q1}
C {devices/lab_pin.sym} 460 600 0 1 {name=l58 lab=WL5}
C {devices/lab_pin.sym} 400 550 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 400 650 0 0 {name=l60 lab=VSS}
C {wl_row.sym} 400 720 0 0 {name=xr6}
C {devices/lab_pin.sym} 340 700 0 0 {name=l61 lab=PE2}
C {devices/lab_pin.sym} 340 720 0 0 {name=l62 lab=Q1}
C {devices/lab_pin.sym} 460 720 0 1 {name=l64 lab=WL6}
C {devices/lab_pin.sym} 400 670 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 400 770 0 0 {name=l66 lab=VSS}
C {wl_row.sym} 400 840 0 0 {name=xr7}
C {devices/lab_pin.sym} 340 820 0 0 {name=l67 lab=PE3}
C {devices/lab_pin.sym} 340 840 0 0 {name=l68 lab=Q1}
C {devices/lab_pin.sym} 460 840 0 1 {name=l70 lab=WL7}
C {devices/lab_pin.sym} 400 790 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 400 890 0 0 {name=l72 lab=VSS}
C {wl_row.sym} 400 960 0 0 {name=xr8}
C {devices/lab_pin.sym} 340 940 0 0 {name=l73 lab=PE0}
C {devices/lab_pin.sym} 340 960 0 0 {name=l74 lab=Q2}
C {devices/lab_pin.sym} 460 960 0 1 {name=l76 lab=WL8}
C {devices/lab_pin.sym} 400 910 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l78 lab=VSS}
C {wl_row.sym} 400 1080 0 0 {name=xr9}
C {devices/lab_pin.sym} 340 1060 0 0 {name=l79 lab=PE1}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l80 lab=Q2}
C {devices/lab_pin.sym} 460 1080 0 1 {name=l82 lab=WL9}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l84 lab=VSS}
C {wl_row.sym} 400 1200 0 0 {name=xr10}
C {devices/lab_pin.sym} 340 1180 0 0 {name=l85 lab=PE2}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l86 lab=Q2}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l88 lab=WL10}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l90 lab=VSS}
C {wl_row.sym} 400 1320 0 0 {name=xr11}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l91 lab=PE3}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l92 lab=Q2}
C {devices/lab_pin.sym} 460 1320 0 1 {name=l94 lab=WL11}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l96 lab=VSS}
C {wl_row.sym} 400 1440 0 0 {name=xr12}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l97 lab=PE0}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l98 lab=Q3}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l100 lab=WL12}
C {devices/lab_pin.sym} 400 1390 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 400 1490 0 0 {name=l102 lab=VSS}
C {wl_row.sym} 400 1560 0 0 {name=xr13}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l103 lab=PE1}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l104 lab=Q3}
C {devices/lab_pin.sym} 460 1560 0 1 {name=l106 lab=WL13}
C {devices/lab_pin.sym} 400 1510 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 400 1610 0 0 {name=l108 lab=VSS}
C {wl_row.sym} 400 1680 0 0 {name=xr14}
C {devices/lab_pin.sym} 340 1660 0 0 {name=l109 lab=PE2}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l110 lab=Q3}
C {devices/lab_pin.sym} 460 1680 0 1 {name=l112 lab=WL14}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l114 lab=VSS}
C {wl_row.sym} 400 1800 0 0 {name=xr15}
C {devices/lab_pin.sym} 340 1780 0 0 {name=l115 lab=PE3}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l116 lab=Q3}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l118 lab=WL15}
C {devices/lab_pin.sym} 400 1750 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l120 lab=VSS}
C {nor4.sym} 800 0 0 0 {name=xo0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l121 lab=WL0}
C {devices/lab_pin.sym} 740 -10 0 0 {name=l122 lab=WL1}
C {devices/lab_pin.sym} 740 10 0 0 {name=l123 lab=WL2}
C {devices/lab_pin.sym} 740 30 0 0 {name=l124 lab=WL3}
C {devices/lab_pin.sym} 860 0 0 1 {name=l125 lab=NR0}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 800 60 0 0 {name=l127 lab=VSS}
C {nor4.sym} 800 200 0 0 {name=xo1}
C {devices/lab_pin.sym} 740 170 0 0 {name=l128 lab=WL4}
C {devices/lab_pin.sym} 740 190 0 0 {name=l129 lab=WL5}
C {devices/lab_pin.sym} 740 210 0 0 {name=l130 lab=WL6}
C {devices/lab_pin.sym} 740 230 0 0 {name=l131 lab=WL7}
C {devices/lab_pin.sym} 860 200 0 1 {name=l132 lab=NR1}
C {devices/lab_pin.sym} 800 140 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 800 260 0 0 {name=l134 lab=VSS}
C {nor4.sym} 800 400 0 0 {name=xo2}
C {devices/lab_pin.sym} 740 370 0 0 {name=l135 lab=WL8}
C {devices/lab_pin.sym} 740 390 0 0 {name=l136 lab=WL9}
C {devices/lab_pin.sym} 740 410 0 0 {name=l137 lab=WL10}
C {devices/lab_pin.sym} 740 430 0 0 {name=l138 lab=WL11}
C {devices/lab_pin.sym} 860 400 0 1 {name=l139 lab=NR2}
C {devices/lab_pin.sym} 800 340 0 0 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 800 460 0 0 {name=l141 lab=VSS}
C {nor4.sym} 800 600 0 0 {name=xo3}
C {devices/lab_pin.sym} 740 570 0 0 {name=l142 lab=WL12}
C {devices/lab_pin.sym} 740 590 0 0 {name=l143 lab=WL13}
C {devices/lab_pin.sym} 740 610 0 0 {name=l144 lab=WL14}
C {devices/lab_pin.sym} 740 630 0 0 {name=l145 lab=WL15}
C {devices/lab_pin.sym} 860 600 0 1 {name=l146 lab=NR3}
C {devices/lab_pin.sym} 800 540 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 800 660 0 0 {name=l148 lab=VSS}
T {nand4: WLANY falls once all four groups are off} 1000 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l150 lab=NR0}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l151 lab=WLANY}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l154 lab=NR1}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l155 lab=WLANY}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l158 lab=NR2}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l159 lab=WLANY}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l162 lab=NR3}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l163 lab=WLANY}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNA W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l165 lab=WLANY}
C {devices/lab_pin.sym} 980 100 0 0 {name=l166 lab=NR0}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l167 lab=V1}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNB W=0.84 L=0.15 nf=1 mult=1
ad=0.1764 as=0.1764 pd=2.1 ps=2.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l169 lab=V1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l170 lab=NR1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l171 lab=V2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1
ad=0.1764 as=0.1764 pd=2.1 ps=2.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l173 lab=V2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l174 lab=NR2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l175 lab=V3}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MND W=0.84 L=0.15 nf=1 mult=1
ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l177 lab=V3}
C {devices/lab_pin.sym} 980 400 0 0 {name=l178 lab=NR3}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l180 lab=VSS}
T {PE NOR2: 6 um series pull-ups for the wordline rise (PE drives four row gates of 4 um each);
4 um on WLENB, which closes the wordline at sense enable; 1 um on P_B, which settles in precharge} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MPW0 W=6.0 L=0.15 nf=1 mult=1
ad=1.26 as=1.74 pd=12.42 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l400 lab=VDD}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l401 lab=WLENB}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l402 lab=PU0}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l403 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MPB0 W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.26 pd=12.58 ps=12.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l404 lab=PU0}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l405 lab=P0B}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l406 lab=PE0}
C {devices/lab_pin.sym} 20 -540 0 1 {name=l407 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MNW0 W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l408 lab=PE0}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l409 lab=WLENB}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -440 0 0 {name=MNB0 W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l412 lab=PE0}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l413 lab=P0B}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=MPW1 W=6.0 L=0.15 nf=1 mult=1
ad=1.26 as=1.74 pd=12.42 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l416 lab=VDD}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l417 lab=WLENB}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l418 lab=PU1}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l419 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -540 0 0 {name=MPB1 W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.26 pd=12.58 ps=12.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l420 lab=PU1}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l421 lab=P1B}
C {devices/lab_pin.sym} 220 -510 0 1 {name=l422 lab=PE1}
C {devices/lab_pin.sym} 220 -540 0 1 {name=l423 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MNW1 W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l424 lab=PE1}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l425 lab=WLENB}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MNB1 W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l428 lab=PE1}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l429 lab=P1B}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l430 lab=VSS}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l431 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=MPW2 W=6.0 L=0.15 nf=1 mult=1
ad=1.26 as=1.74 pd=12.42 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l432 lab=VDD}
C {devices/lab_pin.sym} 380 -640 0 0 {name=l433 lab=WLENB}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l434 lab=PU2}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l435 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -540 0 0 {name=MPB2 W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.26 pd=12.58 ps=12.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l436 lab=PU2}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l437 lab=P2B}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l438 lab=PE2}
C {devices/lab_pin.sym} 420 -540 0 1 {name=l439 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MNW2 W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l440 lab=PE2}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l441 lab=WLENB}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l442 lab=VSS}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l443 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=MNB2 W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l444 lab=PE2}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l445 lab=P2B}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l446 lab=VSS}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l447 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -640 0 0 {name=MPW3 W=6.0 L=0.15 nf=1 mult=1
ad=1.26 as=1.74 pd=12.42 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l448 lab=VDD}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l449 lab=WLENB}
C {devices/lab_pin.sym} 620 -610 0 1 {name=l450 lab=PU3}
C {devices/lab_pin.sym} 620 -640 0 1 {name=l451 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -540 0 0 {name=MPB3 W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.26 pd=12.58 ps=12.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l452 lab=PU3}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l453 lab=P3B}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l454 lab=PE3}
C {devices/lab_pin.sym} 620 -540 0 1 {name=l455 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -440 0 0 {name=MNW3 W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l456 lab=PE3}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l457 lab=WLENB}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l458 lab=VSS}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l459 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MNB3 W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l460 lab=PE3}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l461 lab=P3B}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l462 lab=VSS}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l463 lab=VSS}
