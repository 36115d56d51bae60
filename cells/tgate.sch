v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux pass gate: minimum pair, the next stage is one inverter} -200 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -30 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
