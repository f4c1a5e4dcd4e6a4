v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -40 0 -20 0 {}
A 4 0 0 20 0 360 {}
L 4 0 -12 0 12 {}
L 4 0 12 -5 4 {}
L 4 0 12 5 4 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=PS dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=OUT dir=out}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {x32} 25 10 0 0 0.2 0.2 {}
