v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense-enable delay line: 16 non-inverting steps, OUT = tap(code); code is latched, so the selects are static} -100 -620 0 0 0.3 0.3 {}
T {steps ~58 ps at tt, ~98 ps at ss_cold, ~41 ps at ff_hot (two minimum inverters each)} -100 -570 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 340 0 0 0 {name=l89 lab=T0}
C {devices/lab_pin.sym} 460 0 0 1 {name=l90 lab=G0}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l91 lab=S0}
C {devices/lab_pin.sym} 380 50 0 0 {name=l92 lab=S0B}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 420 50 0 1 {name=l94 lab=VSS}
C {tgate.sym} 550 0 0 0 {name=xm1}
C {devices/lab_pin.sym} 490 0 0 0 {name=l95 lab=T1}
C {devices/lab_pin.sym} 610 0 0 1 {name=l96 lab=G0}
C {devices/lab_pin.sym} 530 -50 0 0 {name=l97 lab=S1}
C {devices/lab_pin.sym} 530 50 0 0 {name=l98 lab=S1B}
C {devices/lab_pin.sym} 570 -50 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 570 50 0 1 {name=l100 lab=VSS}
C {tgate.sym} 700 0 0 0 {name=xm2}
C {devices/lab_pin.sym} 640 0 0 0 {name=l101 lab=T2}
C {devices/lab_pin.sym} 760 0 0 1 {name=l102 lab=G0}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l103 lab=S2}
C {devices/lab_pin.sym} 680 50 0 0 {name=l104 lab=S2B}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 720 50 0 1 {name=l106 lab=VSS}
C {tgate.sym} 850 0 0 0 {name=xm3}
C {devices/lab_pin.sym} 790 0 0 0 {name=l107 lab=T3}
C {devices/lab_pin.sym} 910 0 0 1 {name=l108 lab=G0}
C {devices/lab_pin.sym} 830 -50 0 0 {name=l109 lab=S3}
C {devices/lab_pin.sym} 830 50 0 0 {name=l110 lab=S3B}
C {devices/lab_pin.sym} 870 -50 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 870 50 0 1 {name=l112 lab=VSS}
C {tgate.sym} 400 200 0 0 {name=xm4}
C {devices/lab_pin.sym} 340 200 0 0 {name=l113 lab=T4}
C {devices/lab_pin.sym} 460 200 0 1 {name=l114 lab=G1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l115 lab=S0}
C {devices/lab_pin.sym} 380 250 0 0 {name=l116 lab=S0B}
C {devices/lab_pin.sym} 420 150 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 420 250 0 1 {name=l118 lab=VSS}
C {tgate.sym} 550 200 0 0 {name=xm5}
C {devices/lab_pin.sym} 490 200 0 0 {name=l119 lab=T5}
C {devices/lab_pin.sym} 610 200 0 1 {name=l120 lab=G1}
C {devices/lab_pin.sym} 530 150 0 0 {name=l121 lab=S1}
C {devices/lab_pin.sym} 530 250 0 0 {name=l122 lab=S1B}
C {devices/lab_pin.sym} 570 150 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 570 250 0 1 {name=l124 lab=VSS}
C {tgate.sym} 700 200 0 0 {name=xm6}
C {devices/lab_pin.sym} 640 200 0 0 {name=l125 lab=T6}
C {devices/lab_pin.sym} 760 200 0 1 {name=l126 lab=G1}
C {devices/lab_pin.sym} 680 150 0 0 {name=l127 lab=S2}
C {devices/lab_pin.sym} 680 250 0 0 {name=l128 lab=S2B}
C {devices/lab_pin.sym} 720 150 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l130 lab=VSS}
C {tgate.sym} 850 200 0 0 {name=xm7}
C {devices/lab_pin.sym} 790 200 0 0 {name=l131 lab=T7}
C {devices/lab_pin.sym} 910 200 0 1 {name=l132 lab=G1}
C {devices/lab_pin.sym} 830 150 0 0 {name=l133 lab=S3}
C {devices/lab_pin.sym} 830 250 0 0 {name=l134 lab=S3B}
C {devices/lab_pin.sym} 870 150 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 870 250 0 1 {name=l136 lab=VSS}
C {tgate.sym} 400 400 0 0 {name=xm8}
C {devices/lab_pin.sym} 340 400 0 0 {name=l137 lab=T8}
C {devices/lab_pin.sym} 460 400 0 1 {name=l138 lab=G2}
C {devices/lab_pin.sym} 380 350 0 0 {name=l139 lab=S0}
C {devices/lab_pin.sym} 380 450 0 0 {name=l140 lab=S0B}
C {devices/lab_pin.sym} 420 350 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 420 450 0 1 {name=l142 lab=VSS}
C {tgate.sym} 550 400 0 0 {name=xm9}
C {devices/lab_pin.sym} 490 400 0 0 {name=l143 lab=T9}
C {devices/lab_pin.sym} 610 400 0 1 {name=l144 lab=G2}
C {devices/lab_pin.sym} 530 350 0 0 {name=l145 lab=S1}
C {devices/lab_pin.sym} 530 450 0 0 {name=l146 lab=S1B}
C {devices/lab_pin.sym} 570 350 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 570 450 0 1 {name=l148 lab=VSS}
C {tgate.sym} 700 400 0 0 {name=xm10}
C {devices/lab_pin.sym} 640 400 0 0 {name=l149 lab=T10}
C {devices/lab_pin.sym} 760 400 0 1 {name=l150 lab=G2}
C {devices/lab_pin.sym} 680 350 0 0 {name=l151 lab=S2}
C {devices/lab_pin.sym} 680 450 0 0 {name=l152 lab=S2B}
C {devices/lab_pin.sym} 720 350 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 720 450 0 1 {name=l154 lab=VSS}
C {tgate.sym} 850 400 0 0 {name=xm11}
C {devices/lab_pin.sym} 790 400 0 0 {name=l155 lab=T11}
C {devices/lab_pin.sym} 910 400 0 1 {name=l156 lab=G2}
C {devices/lab_pin.sym} 830 350 0 0 {name=l157 lab=S3}
C {devices/lab_pin.sym} 830 450 0 0 {name=l158 lab=S3B}
C {devices/lab_pin.sym} 870 350 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 870 450 0 1 {name=l160 lab=VSS}
C {tgate.sym} 400 600 0 0 {name=xm12}
C {devices/lab_pin.sym} 340 600 0 0 {name=l161 lab=T12}
C {devices/lab_pin.sym} 460 600 0 1 {name=l162 lab=G3}
C {devices/lab_pin.sym} 380 550 0 0 {name=l163 lab=S0}
C {devices/lab_pin.sym} 380 650 0 0 {name=l164 lab=S0B}
C {devices/lab_pin.sym} 420 550 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 420 650 0 1 {name=l166 lab=VSS}
C {tgate.sym} 550 600 0 0 {name=xm13}
C {devices/lab_pin.sym} 490 600 0 0 {name=l167 lab=T13}
C {devices/lab_pin.sym} 610 600 0 1 {name=l168 lab=G3}
C {devices/lab_pin.sym} 530 550 0 0 {name=l169 lab=S1}
C {devices/lab_pin.sym} 530 650 0 0 {name=l170 lab=S1B}
C {devices/lab_pin.sym} 570 550 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 570 650 0 1 {name=l172 lab=VSS}
C {tgate.sym} 700 600 0 0 {name=xm14}
C {devices/lab_pin.sym} 640 600 0 0 {name=l173 lab=T14}
C {devices/lab_pin.sym} 760 600 0 1 {name=l174 lab=G3}
C {devices/lab_pin.sym} 680 550 0 0 {name=l175 lab=S2}
C {devices/lab_pin.sym} 680 650 0 0 {name=l176 lab=S2B}
C {devices/lab_pin.sym} 720 550 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 720 650 0 1 {name=l178 lab=VSS}
C {tgate.sym} 850 600 0 0 {name=xm15}
C {devices/lab_pin.sym} 790 600 0 0 {name=l179 lab=T15}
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
T {output: 2x inverter into the sense-enable gate} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MPO W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l242 lab=H}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l243 lab=OUT}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MNO W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l245 lab=OUT}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l246 lab=H}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l248 lab=VSS}
