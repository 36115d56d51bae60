v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CLK dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CEN_L dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=WE_L dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TAP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TAPB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=WLANY dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=LEN dir=out}
B 5 97.5 -77.5 102.5 -72.5 {name=LENB dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=PRE_B dir=out}
B 5 97.5 -27.5 102.5 -22.5 {name=WLENB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=DLIN dir=out}
B 5 97.5 22.5 102.5 27.5 {name=SAE dir=out}
B 5 97.5 47.5 102.5 52.5 {name=ISO dir=out}
B 5 97.5 72.5 102.5 77.5 {name=WDEN dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -40 -115 0 0 0.15 0.15 {}
T {@name} -40 100 0 0 0.15 0.15 {}
