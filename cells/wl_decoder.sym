v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 80 -200 80 200 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A0 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=A3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=WLENB dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=WL0 dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=WL1 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=WL2 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=WL3 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=WL4 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=WL5 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=WL6 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=WL7 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=WL8 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=WL9 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=WL10 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=WL11 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=WL12 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=WL13 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=WL14 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=WL15 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=WLANY dir=out}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {@symname} -40 -195 0 0 0.15 0.15 {}
T {@name} -40 180 0 0 0.15 0.15 {}
