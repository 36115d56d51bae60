v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense-enable delay line: 16 non-inverting steps, OUT = tap(code); code is latched, so the selects are static} -100 -620 0 0 0.3 0.3 {}
T {steps about 65 ps at tt (dl_tap); each tap drives the next tap and one buffer inverter into the mux, and a dummy
17th tap loads the last, so every step sees the same load (a pass gate hung on the tap made every 4th step 22 ps long)} -100 -570 0 0 0.2 0.2 {}
T {two-level pass-gate mux: one-hot selects from the code, an inverter after each level} 400 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -670 0 0 {name=p2 lab=C0}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=C1}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=C2}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=C3}
C {devices/opin.sym} -250 -700 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -250 -670 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -250 -640 0 0 {name=p8 lab=VSS}
C {dl_tap.sym} 0 -400 0 0 {name=xt0}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l2 lab=T0}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l4 lab=VSS}
C {dl_tap.sym} 150 -400 0 0 {name=xt1}
C {devices/lab_pin.sym} 90 -400 0 0 {name=l5 lab=T0}
C {devices/lab_pin.sym} 210 -400 0 1 {name=l6 lab=T1}
C {devices/lab_pin.sym} 150 -450 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 150 -350 0 0 {name=l8 lab=VSS}
C {dl_tap.sym} 300 -400 0 0 {name=xt2}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l9 lab=T1}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l10 lab=T2}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 300 -350 0 0 {name=l12 lab=VSS}
C {dl_tap.sym} 450 -400 0 0 {name=xt3}
C {devices/lab_pin.sym} 390 -400 0 0 {name=l13 lab=T2}
C {devices/lab_pin.sym} 510 -400 0 1 {name=l14 lab=T3}
C {devices/lab_pin.sym} 450 -450 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 450 -350 0 0 {name=l16 lab=VSS}
C {dl_tap.sym} 600 -400 0 0 {name=xt4}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l17 lab=T3}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l18 lab=T4}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 600 -350 0 0 {name=l20 lab=VSS}
C {dl_tap.sym} 750 -400 0 0 {name=xt5}
C {devices/lab_pin.sym} 690 -400 0 0 {name=l21 lab=T4}
C {devices/lab_pin.sym} 810 -400 0 1 {name=l22 lab=T5}
C {devices/lab_pin.sym} 750 -450 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 750 -350 0 0 {name=l24 lab=VSS}
C {dl_tap.sym} 900 -400 0 0 {name=xt6}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l25 lab=T5}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l26 lab=T6}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 900 -350 0 0 {name=l28 lab=VSS}
C {dl_tap.sym} 1050 -400 0 0 {name=xt7}
C {devices/lab_pin.sym} 990 -400 0 0 {name=l29 lab=T6}
C {devices/lab_pin.sym} 1110 -400 0 1 {name=l30 lab=T7}
C {devices/lab_pin.sym} 1050 -450 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1050 -350 0 0 {name=l32 lab=VSS}
C {dl_tap.sym} 1200 -400 0 0 {name=xt8}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l33 lab=T7}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l34 lab=T8}
C {devices/lab_pin.sym} 1200 -450 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1200 -350 0 0 {name=l36 lab=VSS}
C {dl_tap.sym} 1350 -400 0 0 {name=xt9}
C {devices/lab_pin.sym} 1290 -400 0 0 {name=l37 lab=T8}
C {devices/lab_pin.sym} 1410 -400 0 1 {name=l38 lab=T9}
C {devices/lab_pin.sym} 1350 -450 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1350 -350 0 0 {name=l40 lab=VSS}
C {dl_tap.sym} 1500 -400 0 0 {name=xt10}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l41 lab=T9}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l42 lab=T10}
C {devices/lab_pin.sym} 1500 -450 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1500 -350 0 0 {name=l44 lab=VSS}
C {dl_tap.sym} 1650 -400 0 0 {name=xt11}
C {devices/lab_pin.sym} 1590 -400 0 0 {name=l45 lab=T10}
C {devices/lab_pin.sym} 1710 -400 0 1 {name=l46 lab=T11}
C {devices/lab_pin.sym} 1650 -450 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1650 -350 0 0 {name=l48 lab=VSS}
C {dl_tap.sym} 1800 -400 0 0 {name=xt12}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l49 lab=T11}
C {devices/lab_pin.sym} 1860 -400 0 1 {name=l50 lab=T12}
C {devices/lab_pin.sym} 1800 -450 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1800 -350 0 0 {name=l52 lab=VSS}
C {dl_tap.sym} 1950 -400 0 0 {name=xt13}
C {devices/lab_pin.sym} 1890 -400 0 0 {name=l53 lab=T12}
C {devices/lab_pin.sym} 2010 -400 0 1 {name=l54 lab=T13}
C {devices/lab_pin.sym} 1950 -450 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1950 -350 0 0 {name=l56 lab=VSS}
C {dl_tap.sym} 2100 -400 0 0 {name=xt14}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l57 lab=T13}
C {devices/lab_pin.sym} 2160 -400 0 1 {name=l58 lab=T14}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2100 -350 0 0 {name=l60 lab=VSS}
C {dl_tap.sym} 2250 -400 0 0 {name=xt15}
C {devices/lab_pin.sym} 2190 -400 0 0 {name=l61 lab=T14}
C {devices/lab_pin.sym} 2310 -400 0 1 {name=l62 lab=T15}
C {devices/lab_pin.sym} 2250 -450 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2250 -350 0 0 {name=l64 lab=VSS}
C {dec2.sym} 0 0 0 0 {name=xdlo}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l65 lab=C0}
C {devices/lab_pin.sym} -80 20 0 0 {name=l66 lab=C1}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l67 lab=S0}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l68 lab=S1}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l69 lab=S2}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l70 lab=S3}
C {devices/lab_pin.sym} 80 10 0 1 {name=l71 lab=S0B}
C {devices/lab_pin.sym} 80 30 0 1 {name=l72 lab=S1B}
C {devices/lab_pin.sym} 80 50 0 1 {name=l73 lab=S2B}
C {devices/lab_pin.sym} 80 70 0 1 {name=l74 lab=S3B}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 0 100 0 0 {name=l76 lab=VSS}
C {dec2.sym} 0 300 0 0 {name=xdhi}
C {devices/lab_pin.sym} -80 280 0 0 {name=l77 lab=C2}
C {devices/lab_pin.sym} -80 320 0 0 {name=l78 lab=C3}
C {devices/lab_pin.sym} 80 230 0 1 {name=l79 lab=R0}
C {devices/lab_pin.sym} 80 250 0 1 {name=l80 lab=R1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l81 lab=R2}
C {devices/lab_pin.sym} 80 290 0 1 {name=l82 lab=R3}
C {devices/lab_pin.sym} 80 310 0 1 {name=l83 lab=R0B}
C {devices/lab_pin.sym} 80 330 0 1 {name=l84 lab=R1B}
C {devices/lab_pin.sym} 80 350 0 1 {name=l85 lab=R2B}
C {devices/lab_pin.sym} 80 370 0 1 {name=l86 lab=R3B}
C {devices/lab_pin.sym} 0 200 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 0 400 0 0 {name=l88 lab=VSS}
C {tgate.sym} 400 0 0 0 {name=xm0}
C {devices/lab_pin.sym} 340 0 0 0 {name=l89 lab=TI0}
C {devices/lab_pin.sym} 460 0 0 1 {name=l90 lab=G0}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l91 lab=S0}
C {devices/lab_pin.sym} 380 50 0 0 {name=l92 lab=S0B}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 420 50 0 1 {name=l94 lab=VSS}
C {tgate.sym} 550 0 0 0 {name=xm1}
C {devices/lab_pin.sym} 490 0 0 0 {name=l95 lab=TI1}
C {devices/lab_pin.sym} 610 0 0 1 {name=l96 lab=G0}
C {devices/lab_pin.sym} 530 -50 0 0 {name=l97 lab=S1}
C {devices/lab_pin.sym} 530 50 0 0 {name=l98 lab=S1B}
C {devices/lab_pin.sym} 570 -50 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 570 50 0 1 {name=l100 lab=VSS}
C {tgate.sym} 700 0 0 0 {name=xm2}
C {devices/lab_pin.sym} 640 0 0 0 {name=l101 lab=TI2}
C {devices/lab_pin.sym} 760 0 0 1 {name=l102 lab=G0}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l103 lab=S2}
C {devices/lab_pin.sym} 680 50 0 0 {name=l104 lab=S2B}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 720 50 0 1 {name=l106 lab=VSS}
C {tgate.sym} 850 0 0 0 {name=xm3}
C {devices/lab_pin.sym} 790 0 0 0 {name=l107 lab=TI3}
C {devices/lab_pin.sym} 910 0 0 1 {name=l108 lab=G0}
C {devices/lab_pin.sym} 830 -50 0 0 {name=l109 lab=S3}
C {devices/lab_pin.sym} 830 50 0 0 {name=l110 lab=S3B}
C {devices/lab_pin.sym} 870 -50 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 870 50 0 1 {name=l112 lab=VSS}
C {tgate.sym} 400 200 0 0 {name=xm4}
C {devices/lab_pin.sym} 340 200 0 0 {name=l113 lab=TI4}
C {devices/lab_pin.sym} 460 200 0 1 {name=l114 lab=G1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l115 lab=S0}
C {devices/lab_pin.sym} 380 250 0 0 {name=l116 lab=S0B}
C {devices/lab_pin.sym} 420 150 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 420 250 0 1 {name=l118 lab=VSS}
C {tgate.sym} 550 200 0 0 {name=xm5}
C {devices/lab_pin.sym} 490 200 0 0 {name=l119 lab=TI5}
C {devices/lab_pin.sym} 610 200 0 1 {name=l120 lab=G1}
C {devices/lab_pin.sym} 530 150 0 0 {name=l121 lab=S1}
C {devices/lab_pin.sym} 530 250 0 0 {name=l122 lab=S1B}
C {devices/lab_pin.sym} 570 150 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 570 250 0 1 {name=l124 lab=VSS}
C {tgate.sym} 700 200 0 0 {name=xm6}
C {devices/lab_pin.sym} 640 200 0 0 {name=l125 lab=TI6}
C {devices/lab_pin.sym} 760 200 0 1 {name=l126 lab=G1}
C {devices/lab_pin.sym} 680 150 0 0 {name=l127 lab=S2}
C {devices/lab_pin.sym} 680 250 0 0 {name=l128 lab=S2B}
C {devices/lab_pin.sym} 720 150 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l130 lab=VSS}
C {tgate.sym} 850 200 0 0 {name=xm7}
C {devices/lab_pin.sym} 790 200 0 0 {name=l131 lab=TI7}
C {devices/lab_pin.sym} 910 200 0 1 {name=l132 lab=G1}
C {devices/lab_pin.sym} 830 150 0 0 {name=l133 lab=S3}
C {devices/lab_pin.sym} 830 250 0 0 {name=l134 lab=S3B}
C {devices/lab_pin.sym} 870 150 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 870 250 0 1 {name=l136 lab=VSS}
C {tgate.sym} 400 400 0 0 {name=xm8}
C {devices/lab_pin.sym} 340 400 0 0 {name=l137 lab=TI8}
C {devices/lab_pin.sym} 460 400 0 1 {name=l138 lab=G2}
C {devices/lab_pin.sym} 380 350 0 0 {name=l139 lab=S0}
C {devices/lab_pin.sym} 380 450 0 0 {name=l140 lab=S0B}
C {devices/lab_pin.sym} 420 350 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 420 450 0 1 {name=l142 lab=VSS}
C {tgate.sym} 550 400 0 0 {name=xm9}
C {devices/lab_pin.sym} 490 400 0 0 {name=l143 lab=TI9}
C {devices/lab_pin.sym} 610 400 0 1 {name=l144 lab=G2}
C {devices/lab_pin.sym} 530 350 0 0 {name=l145 lab=S1}
C {devices/lab_pin.sym} 530 450 0 0 {name=l146 lab=S1B}
C {devices/lab_pin.sym} 570 350 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 570 450 0 1 {name=l148 lab=VSS}
C {tgate.sym} 700 400 0 0 {name=xm10}
C {devices/lab_pin.sym} 640 400 0 0 {name=l149 lab=TI10}
C {devices/lab_pin.sym} 760 400 0 1 {name=l150 lab=G2}
C {devices/lab_pin.sym} 680 350 0 0 {name=l151 lab=S2}
C {devices/lab_pin.sym} 680 450 0 0 {name=l152 lab=S2B}
C {devices/lab_pin.sym} 720 350 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 720 450 0 1 {name=l154 lab=VSS}
C {tgate.sym} 850 400 0 0 {name=xm11}
C {devices/lab_pin.sym} 790 400 0 0 {name=l155 lab=TI11}
C {devices/lab_pin.sym} 910 400 0 1 {name=l156 lab=G2}
C {devices/lab_pin.sym} 830 350 0 0 {name=l157 lab=S3}
C {devices/lab_pin.sym} 830 450 0 0 {name=l158 lab=S3B}
C {devices/lab_pin.sym} 870 350 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 870 450 0 1 {name=l160 lab=VSS}
C {tgate.sym} 400 600 0 0 {name=xm12}
C {devices/lab_pin.sym} 340 600 0 0 {name=l161 lab=TI12}
C {devices/lab_pin.sym} 460 600 0 1 {name=l162 lab=G3}
C {devices/lab_pin.sym} 380 550 0 0 {name=l163 lab=S0}
C {devices/lab_pin.sym} 380 650 0 0 {name=l164 lab=S0B}
C {devices/lab_pin.sym} 420 550 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 420 650 0 1 {name=l166 lab=VSS}
C {tgate.sym} 550 600 0 0 {name=xm13}
C {devices/lab_pin.sym} 490 600 0 0 {name=l167 lab=TI13}
C {devices/lab_pin.sym} 610 600 0 1 {name=l168 lab=G3}
C {devices/lab_pin.sym} 530 550 0 0 {name=l169 lab=S1}
C {devices/lab_pin.sym} 530 650 0 0 {name=l170 lab=S1B}
C {devices/lab_pin.sym} 570 550 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 570 650 0 1 {name=l172 lab=VSS}
C {tgate.sym} 700 600 0 0 {name=xm14}
C {devices/lab_pin.sym} 640 600 0 0 {name=l173 lab=TI14}
C {devices/lab_pin.sym} 760 600 0 1 {name=l174 lab=G3}
C {devices/lab_pin.sym} 680 550 0 0 {name=l175 lab=S2}
C {devices/lab_pin.sym} 680 650 0 0 {name=l176 lab=S2B}
C {devices/lab_pin.sym} 720 550 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 720 650 0 1 {name=l178 lab=VSS}
C {tgate.sym} 850 600 0 0 {name=xm15}
C {devices/lab_pin.sym} 790 600 0 0 {name=l179 lab=TI15}
C {devices/lab_pin.sym} 910 600 0 1 {name=l180 lab=G3}
C {devices/lab_pin.sym} 830 550 0 0 {name=l181 lab=S3}
C {devices/lab_pin.sym} 830 650 0 0 {name=l182 lab=S3B}
C {devices/lab_pin.sym} 870 550 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 870 650 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=MPG0 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l186 lab=G0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l187 lab=GB0}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MNG0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l189 lab=GB0}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l190 lab=G0}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=MPG1 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l194 lab=G1}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l195 lab=GB1}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l197 lab=GB1}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l198 lab=G1}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=MPG2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l202 lab=G2}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l203 lab=GB2}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l205 lab=GB2}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l206 lab=G2}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 540 0 0 {name=MPG3 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l210 lab=G3}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l211 lab=GB3}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=MNG3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l213 lab=GB3}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l214 lab=G3}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l216 lab=VSS}
C {tgate.sym} 1300 0 0 0 {name=xn0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l217 lab=GB0}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l218 lab=H}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l219 lab=R0}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l220 lab=R0B}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l222 lab=VSS}
C {tgate.sym} 1300 200 0 0 {name=xn1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l223 lab=GB1}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l224 lab=H}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l225 lab=R1}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l226 lab=R1B}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l228 lab=VSS}
C {tgate.sym} 1300 400 0 0 {name=xn2}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l229 lab=GB2}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l230 lab=H}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l231 lab=R2}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l232 lab=R2B}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l234 lab=VSS}
C {tgate.sym} 1300 600 0 0 {name=xn3}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l235 lab=GB3}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l236 lab=H}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l237 lab=R3}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l238 lab=R3B}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l240 lab=VSS}
T {output: H -> OUTB (2/1, light: it also closes the wordline in timing) -> OUT (4/2, into the sense-enable NAND)} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MPO W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l242 lab=H}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l243 lab=OUTB}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MNO W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l245 lab=OUTB}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l246 lab=H}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l248 lab=VSS}
T {tap buffers: minimum inverters, isolate each step from the mux pass gates} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -960 0 0 {name=MPB0 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -990 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l301 lab=T0}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l302 lab=TI0}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l303 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -840 0 0 {name=MNB0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l304 lab=TI0}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l305 lab=T0}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -960 0 0 {name=MPB1 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -990 0 1 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 130 -960 0 0 {name=l309 lab=T1}
C {devices/lab_pin.sym} 170 -930 0 1 {name=l310 lab=TI1}
C {devices/lab_pin.sym} 170 -960 0 1 {name=l311 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 -840 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -870 0 1 {name=l312 lab=TI1}
C {devices/lab_pin.sym} 130 -840 0 0 {name=l313 lab=T1}
C {devices/lab_pin.sym} 170 -810 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 170 -840 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -960 0 0 {name=MPB2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -990 0 1 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 280 -960 0 0 {name=l317 lab=T2}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l318 lab=TI2}
C {devices/lab_pin.sym} 320 -960 0 1 {name=l319 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -840 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l320 lab=TI2}
C {devices/lab_pin.sym} 280 -840 0 0 {name=l321 lab=T2}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 320 -840 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -960 0 0 {name=MPB3 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -990 0 1 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 430 -960 0 0 {name=l325 lab=T3}
C {devices/lab_pin.sym} 470 -930 0 1 {name=l326 lab=TI3}
C {devices/lab_pin.sym} 470 -960 0 1 {name=l327 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 -840 0 0 {name=MNB3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -870 0 1 {name=l328 lab=TI3}
C {devices/lab_pin.sym} 430 -840 0 0 {name=l329 lab=T3}
C {devices/lab_pin.sym} 470 -810 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 470 -840 0 1 {name=l331 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -960 0 0 {name=MPB4 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -990 0 1 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 580 -960 0 0 {name=l333 lab=T4}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l334 lab=TI4}
C {devices/lab_pin.sym} 620 -960 0 1 {name=l335 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -840 0 0 {name=MNB4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l336 lab=TI4}
C {devices/lab_pin.sym} 580 -840 0 0 {name=l337 lab=T4}
C {devices/lab_pin.sym} 620 -810 0 1 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 620 -840 0 1 {name=l339 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -960 0 0 {name=MPB5 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -990 0 1 {name=l340 lab=VDD}
C {devices/lab_pin.sym} 730 -960 0 0 {name=l341 lab=T5}
C {devices/lab_pin.sym} 770 -930 0 1 {name=l342 lab=TI5}
C {devices/lab_pin.sym} 770 -960 0 1 {name=l343 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 -840 0 0 {name=MNB5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -870 0 1 {name=l344 lab=TI5}
C {devices/lab_pin.sym} 730 -840 0 0 {name=l345 lab=T5}
C {devices/lab_pin.sym} 770 -810 0 1 {name=l346 lab=VSS}
C {devices/lab_pin.sym} 770 -840 0 1 {name=l347 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -960 0 0 {name=MPB6 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -990 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 880 -960 0 0 {name=l349 lab=T6}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l350 lab=TI6}
C {devices/lab_pin.sym} 920 -960 0 1 {name=l351 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -840 0 0 {name=MNB6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l352 lab=TI6}
C {devices/lab_pin.sym} 880 -840 0 0 {name=l353 lab=T6}
C {devices/lab_pin.sym} 920 -810 0 1 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 920 -840 0 1 {name=l355 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -960 0 0 {name=MPB7 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -990 0 1 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 1030 -960 0 0 {name=l357 lab=T7}
C {devices/lab_pin.sym} 1070 -930 0 1 {name=l358 lab=TI7}
C {devices/lab_pin.sym} 1070 -960 0 1 {name=l359 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -840 0 0 {name=MNB7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -870 0 1 {name=l360 lab=TI7}
C {devices/lab_pin.sym} 1030 -840 0 0 {name=l361 lab=T7}
C {devices/lab_pin.sym} 1070 -810 0 1 {name=l362 lab=VSS}
C {devices/lab_pin.sym} 1070 -840 0 1 {name=l363 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -960 0 0 {name=MPB8 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -990 0 1 {name=l364 lab=VDD}
C {devices/lab_pin.sym} 1180 -960 0 0 {name=l365 lab=T8}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l366 lab=TI8}
C {devices/lab_pin.sym} 1220 -960 0 1 {name=l367 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -840 0 0 {name=MNB8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l368 lab=TI8}
C {devices/lab_pin.sym} 1180 -840 0 0 {name=l369 lab=T8}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 1220 -840 0 1 {name=l371 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -960 0 0 {name=MPB9 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -990 0 1 {name=l372 lab=VDD}
C {devices/lab_pin.sym} 1330 -960 0 0 {name=l373 lab=T9}
C {devices/lab_pin.sym} 1370 -930 0 1 {name=l374 lab=TI9}
C {devices/lab_pin.sym} 1370 -960 0 1 {name=l375 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -840 0 0 {name=MNB9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -870 0 1 {name=l376 lab=TI9}
C {devices/lab_pin.sym} 1330 -840 0 0 {name=l377 lab=T9}
C {devices/lab_pin.sym} 1370 -810 0 1 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 1370 -840 0 1 {name=l379 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -960 0 0 {name=MPB10 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -990 0 1 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 1480 -960 0 0 {name=l381 lab=T10}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l382 lab=TI10}
C {devices/lab_pin.sym} 1520 -960 0 1 {name=l383 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -840 0 0 {name=MNB10 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l384 lab=TI10}
C {devices/lab_pin.sym} 1480 -840 0 0 {name=l385 lab=T10}
C {devices/lab_pin.sym} 1520 -810 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 1520 -840 0 1 {name=l387 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -960 0 0 {name=MPB11 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -990 0 1 {name=l388 lab=VDD}
C {devices/lab_pin.sym} 1630 -960 0 0 {name=l389 lab=T11}
C {devices/lab_pin.sym} 1670 -930 0 1 {name=l390 lab=TI11}
C {devices/lab_pin.sym} 1670 -960 0 1 {name=l391 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -840 0 0 {name=MNB11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -870 0 1 {name=l392 lab=TI11}
C {devices/lab_pin.sym} 1630 -840 0 0 {name=l393 lab=T11}
C {devices/lab_pin.sym} 1670 -810 0 1 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 1670 -840 0 1 {name=l395 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -960 0 0 {name=MPB12 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -990 0 1 {name=l396 lab=VDD}
C {devices/lab_pin.sym} 1780 -960 0 0 {name=l397 lab=T12}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l398 lab=TI12}
C {devices/lab_pin.sym} 1820 -960 0 1 {name=l399 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -840 0 0 {name=MNB12 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l400 lab=TI12}
C {devices/lab_pin.sym} 1780 -840 0 0 {name=l401 lab=T12}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 1820 -840 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -960 0 0 {name=MPB13 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -990 0 1 {name=l404 lab=VDD}
C {devices/lab_pin.sym} 1930 -960 0 0 {name=l405 lab=T13}
C {devices/lab_pin.sym} 1970 -930 0 1 {name=l406 lab=TI13}
C {devices/lab_pin.sym} 1970 -960 0 1 {name=l407 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -840 0 0 {name=MNB13 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -870 0 1 {name=l408 lab=TI13}
C {devices/lab_pin.sym} 1930 -840 0 0 {name=l409 lab=T13}
C {devices/lab_pin.sym} 1970 -810 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1970 -840 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -960 0 0 {name=MPB14 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -990 0 1 {name=l412 lab=VDD}
C {devices/lab_pin.sym} 2080 -960 0 0 {name=l413 lab=T14}
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l414 lab=TI14}
C {devices/lab_pin.sym} 2120 -960 0 1 {name=l415 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -840 0 0 {name=MNB14 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -870 0 1 {name=l416 lab=TI14}
C {devices/lab_pin.sym} 2080 -840 0 0 {name=l417 lab=T14}
C {devices/lab_pin.sym} 2120 -810 0 1 {name=l418 lab=VSS}
C {devices/lab_pin.sym} 2120 -840 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -960 0 0 {name=MPB15 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -990 0 1 {name=l420 lab=VDD}
C {devices/lab_pin.sym} 2230 -960 0 0 {name=l421 lab=T15}
C {devices/lab_pin.sym} 2270 -930 0 1 {name=l422 lab=TI15}
C {devices/lab_pin.sym} 2270 -960 0 1 {name=l423 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -840 0 0 {name=MNB15 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -870 0 1 {name=l424 lab=TI15}
C {devices/lab_pin.sym} 2230 -840 0 0 {name=l425 lab=T15}
C {devices/lab_pin.sym} 2270 -810 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 2270 -840 0 1 {name=l427 lab=VSS}
C {dl_tap.sym} 2400 -400 0 0 {name=xt16}
C {devices/lab_pin.sym} 2340 -400 0 0 {name=l428 lab=T15}
C {devices/lab_pin.sym} 2460 -400 0 1 {name=l429 lab=TD}
C {devices/lab_pin.sym} 2400 -450 0 0 {name=l430 lab=VDD}
C {devices/lab_pin.sym} 2400 -350 0 0 {name=l431 lab=VSS}
T {dummy step: the last tap sees the same load as the others} 2340 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=MPT W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l432 lab=VDD}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l433 lab=OUTB}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l434 lab=OUT}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l435 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=MNT W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l436 lab=OUT}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l437 lab=OUTB}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l439 lab=VSS}
C {devices/opin.sym} -250 -730 0 0 {name=p9 lab=OUTB}
