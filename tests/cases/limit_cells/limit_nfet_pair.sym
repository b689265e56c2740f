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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 60 0 80 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DA dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=DB dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INB dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.25 0.25 {}
T {DA} 55 -26 0 1 0.2 0.2 {}
T {DB} 55 14 0 1 0.2 0.2 {}
T {INA} -55 -26 0 0 0.2 0.2 {}
T {INB} -55 14 0 0 0.2 0.2 {}
T {VSS} -4 54 2 0 0.2 0.2 {}
