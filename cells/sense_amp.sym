v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 10 -60 10 {}
L 4 -80 40 -60 40 {}
L 4 60 -50 80 -50 {}
L 4 60 -20 80 -20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=SAE dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ISO dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=SO dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=SOB dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {BL} -55 -57 0 0 0.2 0.2 {}
T {BLB} -55 -27 0 0 0.2 0.2 {}
T {SAE} -55 3 0 0 0.2 0.2 {}
T {ISO} -55 33 0 0 0.2 0.2 {}
T {SO} 55 -57 0 1 0.2 0.2 {}
T {SOB} 55 -27 0 1 0.2 0.2 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
