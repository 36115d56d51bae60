v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core timing: PCLK = CLK and not CEN_L; WLENB = not (PCLK and PD and TAPB); SAE = TAP and DLIN; ISO = SAE or WDEN; SAE and ISO lag the tap that closes the wordline} -200 -560 0 0 0.3 0.3 {}
T {ACC_OFF = not (PCLK or WLANY or WDEN) releases precharge (PRE_B low) and opens the input latches (with CLK low)} -200 -510 0 0 0.3 0.3 {}
T {nothing here holds state: the wordline needs PCLK and the head, and the selected tap ends it (TAPB falls, and SAE rises about 70 ps later at tt)} -200 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -640 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -500 -610 0 0 {name=p2 lab=CEN_L}
C {devices/ipin.sym} -500 -580 0 0 {name=p3 lab=WE_L}
C {devices/ipin.sym} -500 -550 0 0 {name=p4 lab=TAP}
C {devices/ipin.sym} -500 -520 0 0 {name=p5 lab=WLANY}
C {devices/opin.sym} -350 -640 0 0 {name=p6 lab=LEN}
C {devices/opin.sym} -350 -610 0 0 {name=p7 lab=LENB}
C {devices/opin.sym} -350 -580 0 0 {name=p8 lab=PRE_B}
C {devices/opin.sym} -350 -550 0 0 {name=p9 lab=WLENB}
C {devices/opin.sym} -350 -520 0 0 {name=p10 lab=DLIN}
C {devices/opin.sym} -350 -490 0 0 {name=p11 lab=SAE}
C {devices/opin.sym} -350 -460 0 0 {name=p12 lab=ISO}
C {devices/opin.sym} -350 -430 0 0 {name=p13 lab=WDEN}
C {devices/iopin.sym} -350 -400 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -350 -370 0 0 {name=p15 lab=VSS}
T {clock buffer: CLKB 1.28/0.64 um into about 4.4 um of gate (CK and the PCLK NAND); CK 0.42/0.42 um into the LEN NAND} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPCB W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNCB W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPCK W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=CK}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNCK W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l13 lab=CK}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
T {PCLK: CLKB on the pull-up nearest the output; 2.5 um stack, as PCLK fans out to six gates} 800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPPA W=2.5 L=0.15 nf=1 mult=1
ad=0.725 as=0.525 pd=5.58 ps=5.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 lab=CEN_L}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l19 lab=PCM}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPPB W=2.5 L=0.15 nf=1 mult=1
ad=0.525 as=0.725 pd=5.42 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l21 lab=PCM}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l22 lab=CLKB}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l23 lab=PCLK}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNPA W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l25 lab=PCLK}
C {devices/lab_pin.sym} 780 100 0 0 {name=l26 lab=CEN_L}
C {devices/lab_pin.sym} 820 130 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNPB W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l29 lab=PCLK}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 lab=CLKB}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPPI W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l34 lab=PCLK}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l35 lab=PCLKB}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNPI W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l37 lab=PCLKB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l38 lab=PCLK}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l40 lab=VSS}
T {DLIN: the delay line runs on reads only} 1600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPDA W=2.5 L=0.15 nf=1 mult=1
ad=0.725 as=0.525 pd=5.58 ps=5.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l42 lab=WE_L}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l43 lab=DLM}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPDB W=2.5 L=0.15 nf=1 mult=1
ad=0.525 as=0.725 pd=5.42 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l45 lab=DLM}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l46 lab=PCLKB}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l47 lab=DLIN}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNDA W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l49 lab=DLIN}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l50 lab=WE_L}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNDB W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l53 lab=DLIN}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l54 lab=PCLKB}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l56 lab=VSS}
T {SAE: TAP arrives last, so it has the stack device nearest the output; NAND 5/5 um and a 16/8 um inverter into ~150 fF
(16 tails of 2 um, 16 output latches); the NAND's output waits two inverters before SAE and ISO (below); the NAND's
size is part of that lag (3/3 um took about 30 ps off it at tt and SO - SOB at the calibrated code from 119 to 92 mV)} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPSA W=5.0 L=0.15 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=TAP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 lab=SAEB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPSB W=5.0 L=0.15 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 80 600 0 0 {name=l62 lab=DLIN}
C {devices/lab_pin.sym} 120 630 0 1 {name=l63 lab=SAEB}
C {devices/lab_pin.sym} 120 600 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNSA W=5.0 L=0.15 nf=1 mult=1
ad=1.45 as=1.05 pd=10.58 ps=10.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=SAEB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=TAP}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=SAM}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNSB W=5.0 L=0.15 nf=1 mult=1
ad=1.05 as=1.45 pd=10.42 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l69 lab=SAM}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=DLIN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPSE W=16.0 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 lab=SAEBD}
C {devices/lab_pin.sym} 420 630 0 1 {name=l75 lab=SAE}
C {devices/lab_pin.sym} 420 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNSE W=8.0 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l77 lab=SAE}
C {devices/lab_pin.sym} 380 800 0 0 {name=l78 lab=SAEBD}
C {devices/lab_pin.sym} 420 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l80 lab=VSS}
T {SAEBD: two inverters (2/1, 6/3 um) hold SAE and ISO about 70 ps at tt behind TAPB, which closes the wordline: the bitline
split stops growing as SAE rises while SO and SOB keep following it (at SAE they hold about half of it, 125 to 134 mV of 308
to 313 mV at sf_cold), and the latch pulls the low bitline only about 40 mV through the isolation, so the read swing stays
near the split at SAE} 200 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPSD W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=lMPSDs lab=VDD}
C {devices/lab_pin.sym} 180 1100 0 0 {name=lMPSDg lab=SAEB}
C {devices/lab_pin.sym} 220 1130 0 1 {name=lMPSDd lab=SAED}
C {devices/lab_pin.sym} 220 1100 0 1 {name=lMPSDb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=MNSD W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1220 0 1 {name=lMNSDd lab=SAED}
C {devices/lab_pin.sym} 180 1250 0 0 {name=lMNSDg lab=SAEB}
C {devices/lab_pin.sym} 220 1280 0 1 {name=lMNSDs lab=VSS}
C {devices/lab_pin.sym} 220 1250 0 1 {name=lMNSDb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPSF W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=lMPSFs lab=VDD}
C {devices/lab_pin.sym} 380 1100 0 0 {name=lMPSFg lab=SAED}
C {devices/lab_pin.sym} 420 1130 0 1 {name=lMPSFd lab=SAEBD}
C {devices/lab_pin.sym} 420 1100 0 1 {name=lMPSFb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MNSF W=3.0 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 1 {name=lMNSFd lab=SAEBD}
C {devices/lab_pin.sym} 380 1250 0 0 {name=lMNSFg lab=SAED}
C {devices/lab_pin.sym} 420 1280 0 1 {name=lMNSFs lab=VSS}
C {devices/lab_pin.sym} 420 1250 0 1 {name=lMNSFb lab=VSS}
T {ISO: from SAEBD with SAE, so isolation opens as the latch fires; 6/4 um into the 32 isolation gates} 800 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPIA W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=SAEBD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l83 lab=ISO}
C {devices/lab_pin.sym} 820 600 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPIB W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l86 lab=WDENB}
C {devices/lab_pin.sym} 920 630 0 1 {name=l87 lab=ISO}
C {devices/lab_pin.sym} 920 600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNIA W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=0.84 pd=8.58 ps=8.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l89 lab=ISO}
C {devices/lab_pin.sym} 780 800 0 0 {name=l90 lab=SAEBD}
C {devices/lab_pin.sym} 820 830 0 1 {name=l91 lab=ISM}
C {devices/lab_pin.sym} 820 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNIB W=4.0 L=0.15 nf=1 mult=1
ad=0.84 as=1.16 pd=8.42 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l93 lab=ISM}
C {devices/lab_pin.sym} 780 900 0 0 {name=l94 lab=WDENB}
C {devices/lab_pin.sym} 820 930 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l96 lab=VSS}
T {WDEN: writes only, for the whole PCLK pulse; 3/1.5 um into 16 write drivers} 1200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPWA W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l98 lab=PCLK}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l99 lab=WDENB}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPWB W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l102 lab=WE_L}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l103 lab=WDENB}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNWA W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l105 lab=WDENB}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=PCLK}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l107 lab=WDM}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNWB W=0.84 L=0.15 nf=1 mult=1
ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l109 lab=WDM}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l110 lab=WE_L}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPWE W=3.0 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l114 lab=WDENB}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l115 lab=WDEN}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNWE W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l117 lab=WDEN}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l118 lab=WDENB}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l120 lab=VSS}
T {WLENB (active low, into the decoder's predecode NORs): PD holds the wordline off for the head; TAPB, the selected tap
five stages ahead of SAE (TAP, the SAE NAND and three inverters), closes it at sense enable (6 um pull-up: at tt the
far end falls about as SAE rises);
2 um pull-down stack, PD nearest the output as it arrives last; the PCLK fall ends a write} 800 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPEA W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l154 lab=PD}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l155 lab=WLENB}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPEB W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l158 lab=PCLK}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l159 lab=WLENB}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MPEC W=6.0 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l162 lab=TAPB}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l163 lab=WLENB}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNEA W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.42 pd=4.58 ps=4.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l165 lab=WLENB}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l166 lab=PD}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l167 lab=WLM1}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNEB W=2.0 L=0.15 nf=1 mult=1
ad=0.42 as=0.42 pd=4.42 ps=4.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l169 lab=WLM1}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l170 lab=PCLK}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l171 lab=WLM2}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MNEC W=2.0 L=0.15 nf=1 mult=1
ad=0.42 as=0.58 pd=4.42 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l173 lab=WLM2}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l174 lab=TAPB}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l176 lab=VSS}
T {head: the delay line's own step, six times, so it tracks the taps over corners; code 0's tap closes the
wordline before it has risen at every corner, so code 0 fails on every cell (in the calsweep record, made before
SAE's two-inverter lag, the rise came 0.4 to 2.6 steps after code 0's SAE, later when hot: the drift after calibration)} 1560 1320 0 0 0.2 0.2 {}
C {dl_tap.sym} 1600 1400 0 0 {name=xh0}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l185 lab=PCLK}
C {devices/lab_pin.sym} 1660 1400 0 1 {name=l186 lab=PD1}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1600 1450 0 0 {name=l188 lab=VSS}
C {dl_tap.sym} 1750 1400 0 0 {name=xh1}
C {devices/lab_pin.sym} 1690 1400 0 0 {name=l189 lab=PD1}
C {devices/lab_pin.sym} 1810 1400 0 1 {name=l190 lab=PD2}
C {devices/lab_pin.sym} 1750 1350 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1750 1450 0 0 {name=l192 lab=VSS}
C {dl_tap.sym} 1900 1400 0 0 {name=xh2}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l193 lab=PD2}
C {devices/lab_pin.sym} 1960 1400 0 1 {name=l194 lab=PD3}
C {devices/lab_pin.sym} 1900 1350 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1900 1450 0 0 {name=l196 lab=VSS}
C {dl_tap.sym} 2050 1400 0 0 {name=xh3}
C {devices/lab_pin.sym} 1990 1400 0 0 {name=l197 lab=PD3}
C {devices/lab_pin.sym} 2110 1400 0 1 {name=l198 lab=PD4}
C {devices/lab_pin.sym} 2050 1350 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2050 1450 0 0 {name=l200 lab=VSS}
C {dl_tap.sym} 2200 1400 0 0 {name=xh4}
C {devices/lab_pin.sym} 2140 1400 0 0 {name=l201 lab=PD4}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l202 lab=PD5}
C {devices/lab_pin.sym} 2200 1350 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 2200 1450 0 0 {name=l204 lab=VSS}
C {dl_tap.sym} 2350 1400 0 0 {name=xh5}
C {devices/lab_pin.sym} 2290 1400 0 0 {name=l205 lab=PD5}
C {devices/lab_pin.sym} 2410 1400 0 1 {name=l206 lab=PD}
C {devices/lab_pin.sym} 2350 1350 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 2350 1450 0 0 {name=l208 lab=VSS}
T {ACC_OFF: no PCLK, no wordline, no write drive} 0 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPAA W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.315 pd=3.58 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l210 lab=PCLK}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l211 lab=AOM1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPAB W=1.5 L=0.15 nf=1 mult=1
ad=0.315 as=0.315 pd=3.42 ps=3.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l213 lab=AOM1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l214 lab=WDEN}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l215 lab=AOM2}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPAC W=1.5 L=0.15 nf=1 mult=1
ad=0.315 as=0.435 pd=3.42 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l217 lab=AOM2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l218 lab=WLANY}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l219 lab=ACC_OFF}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNAA W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l221 lab=ACC_OFF}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l222 lab=PCLK}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 2200 0 0 {name=MNAB W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2170 0 1 {name=l225 lab=ACC_OFF}
C {devices/lab_pin.sym} 80 2200 0 0 {name=l226 lab=WDEN}
C {devices/lab_pin.sym} 120 2230 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 120 2200 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MNAC W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l229 lab=ACC_OFF}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l230 lab=WLANY}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l232 lab=VSS}
T {PRE_B: 4/2 um into the 16 precharge cells} 400 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MPPR W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l234 lab=ACC_OFF}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l235 lab=PRE_B}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MNPR W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l237 lab=PRE_B}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l238 lab=ACC_OFF}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l240 lab=VSS}
T {LEN: latches open only with CLK low and the access off; NAND pull-ups 0.64 um into the 1.28/0.64 um LENB driver} 800 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MPXA W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1344 pd=1.86 ps=1.70 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l242 lab=PRE_B}
C {devices/lab_pin.sym} 820 1930 0 1 {name=l243 lab=LXM}
C {devices/lab_pin.sym} 820 1900 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MPXB W=0.64 L=0.15 nf=1 mult=1
ad=0.1344 as=0.1856 pd=1.70 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l245 lab=LXM}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l246 lab=CK}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l247 lab=LENX}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MNXA W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l249 lab=LENX}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l250 lab=PRE_B}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MNXB W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l253 lab=LENX}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l254 lab=CK}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPLE W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l258 lab=LENX}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l259 lab=LENB}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MNLE W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l261 lab=LENB}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l262 lab=LENX}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MPLT W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l266 lab=LENB}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l267 lab=LEN}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=MNLT W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l269 lab=LEN}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l270 lab=LENB}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l272 lab=VSS}
C {devices/ipin.sym} -500 -490 0 0 {name=p16 lab=TAPB}
C {devices/lab_pin.sym} 1540 1420 0 0 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 1690 1420 0 0 {name=l901 lab=VDD}
C {devices/lab_pin.sym} 1840 1420 0 0 {name=l902 lab=VDD}
C {devices/lab_pin.sym} 1990 1420 0 0 {name=l903 lab=VDD}
C {devices/lab_pin.sym} 2140 1420 0 0 {name=l904 lab=VDD}
C {devices/lab_pin.sym} 2290 1420 0 0 {name=l905 lab=VDD}
