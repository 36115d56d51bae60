C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPG1 W=0.42 L=1.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPG2 W=0.42 L=1.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1 W=0.8 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD2 W=0.8 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPU1 W=0.42 L=1.2 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPU2 W=0.42 L=1.2 nf=1 mult=1}
