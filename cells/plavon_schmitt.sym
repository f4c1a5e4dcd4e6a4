v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 40 0 60 0 {}
L 4 -60 0 -30 0 {}
L 4 -20 -60 -20 -25 {}
L 4 0 -60 0 -15 {}
L 4 20 -60 20 -5 {}
L 4 0 15 0 60 {}
L 4 -24 6 -12 6 {}
L 4 -12 6 -12 -6 {}
L 4 -16 -6 -4 -6 {}
L 4 -16 -6 -16 6 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=TOP dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=FEEDBACK dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
A 4 35 0 5 180 360 {}
T {@name} 8 14 0 0 0.2 0.2 {}
T {TOP} 3 -58 0 0 0.12 0.12 {}
T {FB} 23 -58 0 0 0.12 0.12 {}
