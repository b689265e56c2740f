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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=TOP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=BOTTOM dir=inout}
T {@symname} -35 -80 0 0 0.25 0.25 {}
T {@name} -35 -100 0 0 0.25 0.25 {}
T {TOP} -11 -36 0 0 0.2 0.2 {}
T {BOTTOM} -26 22 0 0 0.2 0.2 {}
