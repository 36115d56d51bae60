v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch sense amplifier with PMOS isolation, fires on SAE} -360 -420 0 0 0.3 0.3 {}
T {isolation 1.0/0.15: on while ISO is low, SO/SOB follow the bitlines} -360 -320 0 0 0.2 0.2 {}
T {no SO/SOB precharge of its own: it would hold the bitlines while they split} -360 -295 0 0 0.2 0.2 {}
T {nfet pair 4.0/0.3: sigma(Vth) ~4 mV each, sets the offset} -360 130 0 0 0.2 0.2 {}
T {pfet pair 2.0/0.3: long for matching, restores the winning side} -360 -60 0 0 0.2 0.2 {}
T {tail 2.0: SAE load halved from 4.0; resolves in 118.5 ps at tt (sense_amp bench, 16 samples)} 60 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -250 -500 0 0 {name=p4 lab=ISO}
C {devices/opin.sym} -250 -470 0 0 {name=p5 lab=SO}
C {devices/opin.sym} -250 -440 0 0 {name=p6 lab=SOB}
C {devices/iopin.sym} -100 -500 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -100 -470 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MPIL W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 lab=ISO}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l3 lab=SO}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPIR W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=ISO}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=SOB}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPL W=2 L=0.3 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l10 lab=SOB}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l11 lab=SO}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPR W=2 L=0.3 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l14 lab=SO}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l15 lab=SOB}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=MNL W=4 L=0.3 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 30 0 1 {name=l17 lab=SO}
C {devices/lab_pin.sym} -120 60 0 0 {name=l18 lab=SOB}
C {devices/lab_pin.sym} -80 90 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} -80 60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNR W=4 L=0.3 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l21 lab=SOB}
C {devices/lab_pin.sym} 80 60 0 0 {name=l22 lab=SO}
C {devices/lab_pin.sym} 120 90 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 120 60 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNT W=2.0 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=SAE}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
