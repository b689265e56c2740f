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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -80 0 -60 0 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 60 40 80 40 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=YA dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=YB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCON dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=XA dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=XB dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {@symname} -55 -100 0 0 0.25 0.25 {}
T {@name} -55 -120 0 0 0.25 0.25 {}
T {YA} -24 -55 0 0 0.2 0.2 {}
T {YB} 16 -55 0 0 0.2 0.2 {}
T {VCON} -55 -6 0 0 0.2 0.2 {}
T {XA} -24 43 0 0 0.2 0.2 {}
T {XB} 16 43 0 0 0.2 0.2 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
