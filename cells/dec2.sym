v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=A1 dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=Y0 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=Y1 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=Y2 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=Y3 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=Y0B dir=out}
B 5 77.5 27.5 82.5 32.5 {name=Y1B dir=out}
B 5 77.5 47.5 82.5 52.5 {name=Y2B dir=out}
B 5 77.5 67.5 82.5 72.5 {name=Y3B dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -30 -75 0 0 0.15 0.15 {}
T {@name} -30 65 0 0 0.15 0.15 {}
