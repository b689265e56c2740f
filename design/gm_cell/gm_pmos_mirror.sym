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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=Y dir=in}
T {Y} -75 -106 0 0 0.2 0.2 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCP dir=in}
T {VCP} -75 -66 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=X dir=inout}
T {X} 75 -106 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=P dir=inout}
T {P} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=inout}
T {Q} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT dir=inout}
T {OUT} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=N dir=inout}
T {N} 75 54 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
T {VDD} 75 94 0 1 0.2 0.2 {}
T {@symname} -75 -160 0 0 0.25 0.25 {}
T {@name} -75 -180 0 0 0.25 0.25 {}
