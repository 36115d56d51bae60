v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one delay step, about 65 ps at tt (calsweep record): its delay must track the cell read current over corners,
so the second stage rises through a long low-vt pull-up (the cell's pass gate is long and n-type,
the lvt p-device's spread follows it best); I_cell x t_step spreads 0.81 to 1.12 over the corners} -240 -300 0 0 0.2 0.2 {}
T {P1 1.0 and N1 0.74 on a 4.0 footer: a sharp MID edge into the slow stage; with the footer the step
rises as with N1 0.64 alone (codes 0, 7 and 15 within 2.2 ps at tt)} -240 140 0 0 0.2 0.2 {}
T {hold: EN low keeps MID high and OUT low whatever IN does (footer MNE off, keeper MPE on); EN changes
only while IN is low; MPE 0.42 minimum, static} -240 260 0 0 0.2 0.2 {}
T {P2 lvt 1.5/0.35: the step's delay; N2 0.64: the falling edge is not timed} 160 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -100 -200 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -100 -170 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 -140 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -300 -170 0 0 {name=p5 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=MID}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.74 L=0.15 nf=1 mult=1
ad=0.2146 as=0.2146 pd=2.06 ps=2.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=MID}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=HX}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNE W=4.0 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 lab=HX}
C {devices/lab_pin.sym} -20 180 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 20 210 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -60 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -90 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -170 -60 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} -130 -30 0 1 {name=l23 lab=MID}
C {devices/lab_pin.sym} -130 -60 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP2 W=1.5 L=0.35 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l10 lab=MID}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 180 60 0 0 {name=l14 lab=MID}
C {devices/lab_pin.sym} 220 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=l16 lab=VSS}
