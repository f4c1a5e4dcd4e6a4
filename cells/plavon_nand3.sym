v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -30 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 30 5 30 {}
L 4 -30 -30 5 -30 {}
L 4 45 0 60 0 {}
L 4 -60 40 -40 40 {}
L 4 -40 20 -40 40 {}
L 4 -40 20 -30 20 {}
L 4 -40 -40 -40 -20 {}
L 4 -40 -20 -30 -20 {}
L 4 -20 -60 -20 -30 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=TOP dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
A 4 5 0 30 270 180 {}
A 4 40 0 5 0 360 {}
T {@name} -26 -8 0 0 0.2 0.2 {}
T {A} -55 26 0 0 0.15 0.15 {}
T {B} -55 -14 0 0 0.15 0.15 {}
T {C} -55 -54 0 0 0.15 0.15 {}
T {TOP} 3 -58 0 0 0.12 0.12 {}
