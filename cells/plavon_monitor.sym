v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VG dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=PB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=IBOK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=BIASOK dir=out}
T {@name} -55 -45 0 0 0.2 0.2 {}
T {plavon_monitor} -45 32 0 0 0.15 0.15 {}
T {VG} -55 -27 0 0 0.12 0.12 {}
T {PB} -55 -7 0 0 0.12 0.12 {}
T {IBOK} -55 13 0 0 0.12 0.12 {}
T {BIASOK} 20 -7 0 0 0.12 0.12 {}
T {VDD} 3 -68 0 0 0.12 0.12 {}
T {VSS} 3 55 0 0 0.12 0.12 {}
