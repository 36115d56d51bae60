v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 -60 170 60 170 {}
L 4 -60 -170 -60 170 {}
L 4 60 -170 60 170 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 -80 60 -60 60 {}
L 4 -80 90 -60 90 {}
L 4 -80 120 -60 120 {}
L 4 60 -150 80 -150 {}
L 4 60 -120 80 -120 {}
L 4 60 -90 80 -90 {}
L 4 60 -60 80 -60 {}
L 4 0 -190 0 -170 {}
L 4 0 170 0 190 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=LENB dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=WE dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=C0 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=C1 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=C2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=C3 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=CL0 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=CL1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=CL2 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=CL3 dir=in}
B 5 77.5 -152.5 82.5 -147.5 {name=DLEN dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=DLENB dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=CLEN dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=CLENB dir=out}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {LENB} -55 -157 0 0 0.2 0.2 {}
T {WE} -55 -127 0 0 0.2 0.2 {}
T {C0} -55 -97 0 0 0.2 0.2 {}
T {C1} -55 -67 0 0 0.2 0.2 {}
T {C2} -55 -37 0 0 0.2 0.2 {}
T {C3} -55 -7 0 0 0.2 0.2 {}
T {CL0} -55 23 0 0 0.2 0.2 {}
T {CL1} -55 53 0 0 0.2 0.2 {}
T {CL2} -55 83 0 0 0.2 0.2 {}
T {CL3} -55 113 0 0 0.2 0.2 {}
T {DLEN} 55 -157 0 1 0.2 0.2 {}
T {DLENB} 55 -127 0 1 0.2 0.2 {}
T {CLEN} 55 -97 0 1 0.2 0.2 {}
T {CLENB} 55 -67 0 1 0.2 0.2 {}
T {@symname} -40 175 0 0 0.2 0.2 {}
T {@name} -40 -190 0 0 0.2 0.2 {}
