v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 30 0 40 0 {}
L 4 -40 0 -20 0 {}
L 4 -20 -40 -20 -20 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=TOP dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
A 4 25 0 5 180 360 {}
T {@name} 5 12 0 0 0.2 0.2 {}
T {TOP} 3 -38 0 0 0.12 0.12 {}
