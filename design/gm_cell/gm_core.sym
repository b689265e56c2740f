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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 140 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCON dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VCM dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=PD dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -75 -140 0 0 0.25 0.25 {}
T {@name} -75 -160 0 0 0.25 0.25 {}
T {INP} -75 -66 0 0 0.2 0.2 {}
T {INN} -75 -46 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {VCON} -75 -6 0 0 0.2 0.2 {}
T {VCP} -75 14 0 0 0.2 0.2 {}
T {VCN} -75 34 0 0 0.2 0.2 {}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
T {PD} -75 74 0 0 0.2 0.2 {}
T {VDD} 4 -96 0 0 0.2 0.2 {}
T {VSS} 4 104 0 0 0.2 0.2 {}
T {VCM} -75 94 0 0 0.2 0.2 {}
