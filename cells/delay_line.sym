v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=C0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=C1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=C3 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -75 -47 0 0 0.15 0.15 {}
T {C0} -75 -27 0 0 0.15 0.15 {}
T {C1} -75 -7 0 0 0.15 0.15 {}
T {C2} -75 13 0 0 0.15 0.15 {}
T {C3} -75 33 0 0 0.15 0.15 {}
T {OUT} 75 -47 0 1 0.15 0.15 {}
T {OUTB} 75 -27 0 1 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.15 0.15 {}
T {@name} -40 40 0 0 0.15 0.15 {}
