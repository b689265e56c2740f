v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {side A} 200 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1000 0 0 {name=MS5A
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 -1000 460 -1000 {lab=PD}
C {devices/lab_pin.sym} 460 -1000 0 0 {name=l5 lab=PD}
N 520 -1000 540 -1000 {lab=VDD}
C {devices/lab_pin.sym} 540 -1000 0 1 {name=l6 lab=VDD}
N 520 -1030 520 -1060 {lab=S5A}
C {devices/lab_pin.sym} 520 -1060 0 1 {name=l7 lab=S5A}
N 520 -970 520 -940 {lab=YA}
C {devices/lab_pin.sym} 520 -940 0 1 {name=l8 lab=YA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MYUA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 680 -800 660 -800 {lab=PDB}
C {devices/lab_pin.sym} 660 -800 0 0 {name=l41 lab=PDB}
N 720 -800 740 -800 {lab=VDD}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l42 lab=VDD}
N 720 -830 720 -860 {lab=VDD}
C {devices/lab_pin.sym} 720 -860 0 1 {name=l43 lab=VDD}
N 720 -770 720 -740 {lab=YA}
C {devices/lab_pin.sym} 720 -740 0 1 {name=l44 lab=YA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MPUA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 880 -800 860 -800 {lab=PDB}
C {devices/lab_pin.sym} 860 -800 0 0 {name=l45 lab=PDB}
N 920 -800 940 -800 {lab=VDD}
C {devices/lab_pin.sym} 940 -800 0 1 {name=l46 lab=VDD}
N 920 -830 920 -860 {lab=VDD}
C {devices/lab_pin.sym} 920 -860 0 1 {name=l47 lab=VDD}
N 920 -770 920 -740 {lab=PA}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l48 lab=PA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MQUA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1080 -800 1060 -800 {lab=PDB}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l49 lab=PDB}
N 1120 -800 1140 -800 {lab=VDD}
C {devices/lab_pin.sym} 1140 -800 0 1 {name=l50 lab=VDD}
N 1120 -830 1120 -860 {lab=VDD}
C {devices/lab_pin.sym} 1120 -860 0 1 {name=l51 lab=VDD}
N 1120 -770 1120 -740 {lab=QA}
C {devices/lab_pin.sym} 1120 -740 0 1 {name=l52 lab=QA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MHPA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1280 -800 1260 -800 {lab=PDB}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l53 lab=PDB}
N 1320 -800 1340 -800 {lab=VDD}
C {devices/lab_pin.sym} 1340 -800 0 1 {name=l54 lab=VDD}
N 1320 -830 1320 -860 {lab=VCM}
C {devices/lab_pin.sym} 1320 -860 0 1 {name=l55 lab=VCM}
N 1320 -770 1320 -740 {lab=OUTP}
C {devices/lab_pin.sym} 1320 -740 0 1 {name=l56 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -800 0 0 {name=MHNA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -800 1460 -800 {lab=PD}
C {devices/lab_pin.sym} 1460 -800 0 0 {name=l57 lab=PD}
N 1520 -800 1540 -800 {lab=VSS}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l58 lab=VSS}
N 1520 -830 1520 -860 {lab=OUTP}
C {devices/lab_pin.sym} 1520 -860 0 1 {name=l59 lab=OUTP}
N 1520 -770 1520 -740 {lab=VCM}
C {devices/lab_pin.sym} 1520 -740 0 1 {name=l60 lab=VCM}
T {side B} 200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MS5B
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 -400 460 -400 {lab=PD}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l65 lab=PD}
N 520 -400 540 -400 {lab=VDD}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l66 lab=VDD}
N 520 -430 520 -460 {lab=S5B}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l67 lab=S5B}
N 520 -370 520 -340 {lab=YB}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l68 lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MYUB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 680 -200 660 -200 {lab=PDB}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l101 lab=PDB}
N 720 -200 740 -200 {lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l102 lab=VDD}
N 720 -230 720 -260 {lab=VDD}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l103 lab=VDD}
N 720 -170 720 -140 {lab=YB}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l104 lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPUB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 880 -200 860 -200 {lab=PDB}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l105 lab=PDB}
N 920 -200 940 -200 {lab=VDD}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l106 lab=VDD}
N 920 -230 920 -260 {lab=VDD}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l107 lab=VDD}
N 920 -170 920 -140 {lab=PB}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l108 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MQUB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1080 -200 1060 -200 {lab=PDB}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l109 lab=PDB}
N 1120 -200 1140 -200 {lab=VDD}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l110 lab=VDD}
N 1120 -230 1120 -260 {lab=VDD}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l111 lab=VDD}
N 1120 -170 1120 -140 {lab=QB}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l112 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MHPB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1280 -200 1260 -200 {lab=PDB}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l113 lab=PDB}
N 1320 -200 1340 -200 {lab=VDD}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l114 lab=VDD}
N 1320 -230 1320 -260 {lab=VCM}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l115 lab=VCM}
N 1320 -170 1320 -140 {lab=OUTN}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l116 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MHNB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -200 1460 -200 {lab=PD}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l117 lab=PD}
N 1520 -200 1540 -200 {lab=VSS}
C {devices/lab_pin.sym} 1540 -200 0 1 {name=l118 lab=VSS}
N 1520 -230 1520 -260 {lab=OUTN}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l119 lab=OUTN}
N 1520 -170 1520 -140 {lab=VCM}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l120 lab=VCM}
T {Io reference and its buffer} 200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MS5R
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 200 460 200 {lab=PD}
C {devices/lab_pin.sym} 460 200 0 0 {name=l125 lab=PD}
N 520 200 540 200 {lab=VDD}
C {devices/lab_pin.sym} 540 200 0 1 {name=l126 lab=VDD}
N 520 170 520 140 {lab=S5R}
C {devices/lab_pin.sym} 520 140 0 1 {name=l127 lab=S5R}
N 520 230 520 260 {lab=IBIAS}
C {devices/lab_pin.sym} 520 260 0 1 {name=l128 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MF5
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 200 660 200 {lab=IBIAS}
C {devices/lab_pin.sym} 660 200 0 0 {name=l129 lab=IBIAS}
N 720 200 740 200 {lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l130 lab=VSS}
N 720 170 720 140 {lab=VDD}
C {devices/lab_pin.sym} 720 140 0 1 {name=l131 lab=VDD}
N 720 230 720 260 {lab=G5}
C {devices/lab_pin.sym} 720 260 0 1 {name=l132 lab=G5}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MF5S
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 200 860 200 {lab=PDB}
C {devices/lab_pin.sym} 860 200 0 0 {name=l133 lab=PDB}
N 920 200 940 200 {lab=VSS}
C {devices/lab_pin.sym} 940 200 0 1 {name=l134 lab=VSS}
N 920 170 920 140 {lab=G5}
C {devices/lab_pin.sym} 920 140 0 1 {name=l135 lab=G5}
N 920 230 920 260 {lab=VSS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MG5D
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 200 1060 200 {lab=PD}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l137 lab=PD}
N 1120 200 1140 200 {lab=VSS}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l138 lab=VSS}
N 1120 170 1120 140 {lab=G5}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l139 lab=G5}
N 1120 230 1120 260 {lab=VSS}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MIBD
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 200 1260 200 {lab=PD}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l141 lab=PD}
N 1320 200 1340 200 {lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l142 lab=VSS}
N 1320 170 1320 140 {lab=IBIAS}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l143 lab=IBIAS}
N 1320 230 1320 260 {lab=VSS}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MCR
W=10
L=6
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 200 1460 200 {lab=IBIAS}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l145 lab=IBIAS}
N 1520 200 1540 200 {lab=VSS}
C {devices/lab_pin.sym} 1540 200 0 1 {name=l146 lab=VSS}
N 1520 170 1520 140 {lab=VSS}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l147 lab=VSS}
N 1520 230 1520 260 {lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l148 lab=VSS}
T {M3 gate buffer} 200 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MBT
W=0.66
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 600 260 600 {lab=G5}
C {devices/lab_pin.sym} 260 600 0 0 {name=l149 lab=G5}
N 320 600 340 600 {lab=VDD}
C {devices/lab_pin.sym} 340 600 0 1 {name=l150 lab=VDD}
N 320 570 320 540 {lab=BS}
C {devices/lab_pin.sym} 320 540 0 1 {name=l151 lab=BS}
N 320 630 320 660 {lab=BT}
C {devices/lab_pin.sym} 320 660 0 1 {name=l152 lab=BT}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MBS
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 600 460 600 {lab=PD}
C {devices/lab_pin.sym} 460 600 0 0 {name=l153 lab=PD}
N 520 600 540 600 {lab=VDD}
C {devices/lab_pin.sym} 540 600 0 1 {name=l154 lab=VDD}
N 520 570 520 540 {lab=VDD}
C {devices/lab_pin.sym} 520 540 0 1 {name=l155 lab=VDD}
N 520 630 520 660 {lab=BS}
C {devices/lab_pin.sym} 520 660 0 1 {name=l156 lab=BS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MBA
W=8
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 680 600 660 600 {lab=VCON}
C {devices/lab_pin.sym} 660 600 0 0 {name=l157 lab=VCON}
N 720 600 740 600 {lab=VDD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l158 lab=VDD}
N 720 570 720 540 {lab=BT}
C {devices/lab_pin.sym} 720 540 0 1 {name=l159 lab=BT}
N 720 630 720 660 {lab=BA}
C {devices/lab_pin.sym} 720 660 0 1 {name=l160 lab=BA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MBB
W=8
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 880 600 860 600 {lab=G3}
C {devices/lab_pin.sym} 860 600 0 0 {name=l161 lab=G3}
N 920 600 940 600 {lab=VDD}
C {devices/lab_pin.sym} 940 600 0 1 {name=l162 lab=VDD}
N 920 570 920 540 {lab=BT}
C {devices/lab_pin.sym} 920 540 0 1 {name=l163 lab=BT}
N 920 630 920 660 {lab=G3}
C {devices/lab_pin.sym} 920 660 0 1 {name=l164 lab=G3}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MBLA
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 600 1060 600 {lab=BA}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l165 lab=BA}
N 1120 600 1140 600 {lab=VSS}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l166 lab=VSS}
N 1120 570 1120 540 {lab=BA}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l167 lab=BA}
N 1120 630 1120 660 {lab=VSS}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MBLB
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 600 1260 600 {lab=BA}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l169 lab=BA}
N 1320 600 1340 600 {lab=VSS}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l170 lab=VSS}
N 1320 570 1320 540 {lab=G3}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l171 lab=G3}
N 1320 630 1320 660 {lab=VSS}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MG3D
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 600 1460 600 {lab=PD}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l173 lab=PD}
N 1520 600 1540 600 {lab=VSS}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l174 lab=VSS}
N 1520 570 1520 540 {lab=G3}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l175 lab=G3}
N 1520 630 1520 660 {lab=VSS}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l176 lab=VSS}
T {power down} 200 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MINVP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 1000 260 1000 {lab=PD}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l177 lab=PD}
N 320 1000 340 1000 {lab=VDD}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l178 lab=VDD}
N 320 970 320 940 {lab=VDD}
C {devices/lab_pin.sym} 320 940 0 1 {name=l179 lab=VDD}
N 320 1030 320 1060 {lab=PDB}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l180 lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MINVN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 480 1000 460 1000 {lab=PD}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l181 lab=PD}
N 520 1000 540 1000 {lab=VSS}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l182 lab=VSS}
N 520 970 520 940 {lab=PDB}
C {devices/lab_pin.sym} 520 940 0 1 {name=l183 lab=PDB}
N 520 1030 520 1060 {lab=VSS}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MCPU
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 680 1000 660 1000 {lab=PDB}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l185 lab=PDB}
N 720 1000 740 1000 {lab=VDD}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l186 lab=VDD}
N 720 970 720 940 {lab=VDD}
C {devices/lab_pin.sym} 720 940 0 1 {name=l187 lab=VDD}
N 720 1030 720 1060 {lab=VCPI}
C {devices/lab_pin.sym} 720 1060 0 1 {name=l188 lab=VCPI}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MCPP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 1000 860 1000 {lab=PDB}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l189 lab=PDB}
N 920 1000 940 1000 {lab=VSS}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l190 lab=VSS}
N 920 970 920 940 {lab=VCP}
C {devices/lab_pin.sym} 920 940 0 1 {name=l191 lab=VCP}
N 920 1030 920 1060 {lab=VCPI}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l192 lab=VCPI}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MCNP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1080 1000 1060 1000 {lab=PD}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l193 lab=PD}
N 1120 1000 1140 1000 {lab=VDD}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l194 lab=VDD}
N 1120 970 1120 940 {lab=VCNI}
C {devices/lab_pin.sym} 1120 940 0 1 {name=l195 lab=VCNI}
N 1120 1030 1120 1060 {lab=VCN}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l196 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MCND
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 1000 1260 1000 {lab=PD}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l197 lab=PD}
N 1320 1000 1340 1000 {lab=VSS}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l198 lab=VSS}
N 1320 970 1320 940 {lab=VCNI}
C {devices/lab_pin.sym} 1320 940 0 1 {name=l199 lab=VCNI}
N 1320 1030 1320 1060 {lab=VSS}
C {devices/lab_pin.sym} 1320 1060 0 1 {name=l200 lab=VSS}
T {regulation and input pairs} 200 1300 0 0 0.4 0.4 {}
C {gm_regulator_pair.sym} 1200 1480 0 0 {name=X3}
N 1180 1400 1180 1370 {lab=YA}
C {devices/lab_pin.sym} 1180 1370 0 1 {name=l201 lab=YA}
N 1220 1400 1220 1370 {lab=YB}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l202 lab=YB}
N 1120 1480 1090 1480 {lab=G3}
C {devices/lab_pin.sym} 1090 1480 0 0 {name=l203 lab=G3}
N 1180 1560 1180 1590 {lab=XA}
C {devices/lab_pin.sym} 1180 1590 0 1 {name=l204 lab=XA}
N 1220 1560 1220 1590 {lab=XB}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l205 lab=XB}
N 1280 1520 1310 1520 {lab=VSS}
C {devices/lab_pin.sym} 1310 1520 0 1 {name=l206 lab=VSS}
C {gm_input_pair.sym} 1200 1780 0 0 {name=X1}
N 1280 1760 1310 1760 {lab=XA}
C {devices/lab_pin.sym} 1310 1760 0 1 {name=l207 lab=XA}
N 1280 1800 1310 1800 {lab=XB}
C {devices/lab_pin.sym} 1310 1800 0 1 {name=l208 lab=XB}
N 1120 1760 1090 1760 {lab=INP}
C {devices/lab_pin.sym} 1090 1760 0 0 {name=l209 lab=INP}
N 1120 1800 1090 1800 {lab=INN}
C {devices/lab_pin.sym} 1090 1800 0 0 {name=l210 lab=INN}
N 1200 1860 1200 1890 {lab=VSS}
C {devices/lab_pin.sym} 1200 1890 0 1 {name=l211 lab=VSS}
C {devices/ipin.sym} 60 -1200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 60 -1170 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 60 -1140 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 60 -1110 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 60 -1080 0 0 {name=p5 lab=VCON}
C {devices/ipin.sym} 60 -1050 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} 60 -1020 0 0 {name=p7 lab=VCP}
C {devices/ipin.sym} 60 -990 0 0 {name=p8 lab=VCN}
C {devices/iopin.sym} 60 -960 0 0 {name=p9 lab=IBIAS}
C {devices/ipin.sym} 60 -930 0 0 {name=p10 lab=PD}
C {devices/iopin.sym} 60 -900 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 60 -870 0 0 {name=p12 lab=VSS}
T {output mirrors and Io sources} 200 -1500 0 0 0.4 0.4 {}
C {gm_pmos_mirror.sym} 300 -1300 0 0 {name=XPA}
N 200 -1400 170 -1400 {lab=YA}
C {devices/lab_pin.sym} 170 -1400 0 0 {name=l1001 lab=YA}
N 200 -1360 170 -1360 {lab=VCPI}
C {devices/lab_pin.sym} 170 -1360 0 0 {name=l1002 lab=VCPI}
N 400 -1400 430 -1400 {lab=XA}
C {devices/lab_pin.sym} 430 -1400 0 1 {name=l1003 lab=XA}
N 400 -1360 430 -1360 {lab=PA}
C {devices/lab_pin.sym} 430 -1360 0 1 {name=l1004 lab=PA}
N 400 -1320 430 -1320 {lab=QA}
C {devices/lab_pin.sym} 430 -1320 0 1 {name=l1005 lab=QA}
N 400 -1280 430 -1280 {lab=OUTP}
C {devices/lab_pin.sym} 430 -1280 0 1 {name=l1006 lab=OUTP}
N 400 -1240 430 -1240 {lab=NA}
C {devices/lab_pin.sym} 430 -1240 0 1 {name=l1007 lab=NA}
N 400 -1200 430 -1200 {lab=VDD}
C {devices/lab_pin.sym} 430 -1200 0 1 {name=l1008 lab=VDD}
C {gm_pmos_mirror.sym} 700 -1300 0 0 {name=XPB}
N 600 -1400 570 -1400 {lab=YB}
C {devices/lab_pin.sym} 570 -1400 0 0 {name=l1009 lab=YB}
N 600 -1360 570 -1360 {lab=VCPI}
C {devices/lab_pin.sym} 570 -1360 0 0 {name=l1010 lab=VCPI}
N 800 -1400 830 -1400 {lab=XB}
C {devices/lab_pin.sym} 830 -1400 0 1 {name=l1011 lab=XB}
N 800 -1360 830 -1360 {lab=PB}
C {devices/lab_pin.sym} 830 -1360 0 1 {name=l1012 lab=PB}
N 800 -1320 830 -1320 {lab=QB}
C {devices/lab_pin.sym} 830 -1320 0 1 {name=l1013 lab=QB}
N 800 -1280 830 -1280 {lab=OUTN}
C {devices/lab_pin.sym} 830 -1280 0 1 {name=l1014 lab=OUTN}
N 800 -1240 830 -1240 {lab=NB}
C {devices/lab_pin.sym} 830 -1240 0 1 {name=l1015 lab=NB}
N 800 -1200 830 -1200 {lab=VDD}
C {devices/lab_pin.sym} 830 -1200 0 1 {name=l1016 lab=VDD}
C {gm_nmos_mirror.sym} 1100 -1300 0 0 {name=XNA}
N 1000 -1360 970 -1360 {lab=VCNI}
C {devices/lab_pin.sym} 970 -1360 0 0 {name=l1017 lab=VCNI}
N 1200 -1360 1230 -1360 {lab=NA}
C {devices/lab_pin.sym} 1230 -1360 0 1 {name=l1018 lab=NA}
N 1200 -1320 1230 -1320 {lab=RA}
C {devices/lab_pin.sym} 1230 -1320 0 1 {name=l1019 lab=RA}
N 1200 -1280 1230 -1280 {lab=OUTN}
C {devices/lab_pin.sym} 1230 -1280 0 1 {name=l1020 lab=OUTN}
N 1200 -1240 1230 -1240 {lab=VSS}
C {devices/lab_pin.sym} 1230 -1240 0 1 {name=l1021 lab=VSS}
C {gm_nmos_mirror.sym} 1500 -1300 0 0 {name=XNB}
N 1400 -1360 1370 -1360 {lab=VCNI}
C {devices/lab_pin.sym} 1370 -1360 0 0 {name=l1022 lab=VCNI}
N 1600 -1360 1630 -1360 {lab=NB}
C {devices/lab_pin.sym} 1630 -1360 0 1 {name=l1023 lab=NB}
N 1600 -1320 1630 -1320 {lab=RB}
C {devices/lab_pin.sym} 1630 -1320 0 1 {name=l1024 lab=RB}
N 1600 -1280 1630 -1280 {lab=OUTP}
C {devices/lab_pin.sym} 1630 -1280 0 1 {name=l1025 lab=OUTP}
N 1600 -1240 1630 -1240 {lab=VSS}
C {devices/lab_pin.sym} 1630 -1240 0 1 {name=l1026 lab=VSS}
C {gm_io_sources.sym} 1900 -1300 0 0 {name=XIO}
N 1800 -1360 1770 -1360 {lab=G5}
C {devices/lab_pin.sym} 1770 -1360 0 0 {name=l1027 lab=G5}
N 2000 -1360 2030 -1360 {lab=S5A}
C {devices/lab_pin.sym} 2030 -1360 0 1 {name=l1028 lab=S5A}
N 2000 -1320 2030 -1320 {lab=S5B}
C {devices/lab_pin.sym} 2030 -1320 0 1 {name=l1029 lab=S5B}
N 2000 -1280 2030 -1280 {lab=S5R}
C {devices/lab_pin.sym} 2030 -1280 0 1 {name=l1030 lab=S5R}
N 2000 -1240 2030 -1240 {lab=VDD}
C {devices/lab_pin.sym} 2030 -1240 0 1 {name=l1031 lab=VDD}
