v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -30 -25 0 0 0.15 0.15 {}
T {@name} -30 35 0 0 0.15 0.15 {}
