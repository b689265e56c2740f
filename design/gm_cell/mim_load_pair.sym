v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=TOPA dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=TOPB dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=BOTTOM dir=inout}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.25 0.25 {}
T {TOPA} -34 -36 0 0 0.2 0.2 {}
T {TOPB} 6 -36 0 0 0.2 0.2 {}
T {BOTTOM} -26 22 0 0 0.2 0.2 {}
