v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=LENB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=WE dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=DLEN dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=DLENB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {LENB} -55 -37 0 0 0.2 0.2 {}
T {WE} -55 -7 0 0 0.2 0.2 {}
T {DLEN} 55 -37 0 1 0.2 0.2 {}
T {DLENB} 55 -7 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
