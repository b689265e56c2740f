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
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -80 -160 -100 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=G dir=in}
T {G} -75 -166 0 0 0.2 0.2 {}
L 4 -80 -120 -100 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VC dir=in}
T {VC} -75 -126 0 0 0.2 0.2 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=D1 dir=inout}
T {D1} 75 -166 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=D2 dir=inout}
T {D2} 75 -126 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=D3 dir=inout}
T {D3} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=D4 dir=inout}
T {D4} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT1 dir=inout}
T {OUT1} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=OUT2 dir=inout}
T {OUT2} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=OUT3 dir=inout}
T {OUT3} 75 74 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=OUT4 dir=inout}
T {OUT4} 75 114 0 1 0.2 0.2 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {VSS} -4 194 2 0 0.2 0.2 {}
T {@symname} -75 -220 0 0 0.25 0.25 {}
T {@name} -75 -240 0 0 0.25 0.25 {}
