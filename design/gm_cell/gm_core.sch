v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {side A} 300 -1060 0 0 0.4 0.4 {}
T {side B} 1900 -1060 0 0 0.4 0.4 {}
T {power down} 2400 -1060 0 0 0.4 0.4 {}
N 280 -800 260 -800 {lab=IBIAS}
N 320 -800 340 -800 {lab=VDD}
N 320 -830 320 -860 {lab=S5A}
N 320 -770 320 -740 {lab=YA}
N 480 -800 460 -800 {lab=YA}
N 520 -800 540 -800 {lab=VDD}
N 520 -830 520 -860 {lab=VDD}
N 520 -770 520 -740 {lab=D2A}
N 680 -800 660 -800 {lab=YA}
N 720 -800 740 -800 {lab=VDD}
N 720 -830 720 -860 {lab=VDD}
N 720 -770 720 -740 {lab=PA}
N 720 -740 720 -710 {lab=PA}
N 680 -680 660 -680 {lab=VCPI}
N 720 -680 740 -680 {lab=VDD}
N 720 -650 720 -620 {lab=OUTP}
N 880 -800 860 -800 {lab=YA}
N 920 -800 940 -800 {lab=VDD}
N 920 -830 920 -860 {lab=VDD}
N 920 -770 920 -740 {lab=QA}
N 920 -740 920 -710 {lab=QA}
N 880 -680 860 -680 {lab=VCPI}
N 920 -680 940 -680 {lab=VDD}
N 920 -650 920 -620 {lab=NA}
N 2120 -800 2140 -800 {lab=IBIAS}
N 2080 -800 2060 -800 {lab=VDD}
N 2080 -830 2080 -860 {lab=S5B}
N 2080 -770 2080 -740 {lab=YB}
N 1920 -800 1940 -800 {lab=YB}
N 1880 -800 1860 -800 {lab=VDD}
N 1880 -830 1880 -860 {lab=VDD}
N 1880 -770 1880 -740 {lab=D2B}
N 1720 -800 1740 -800 {lab=YB}
N 1680 -800 1660 -800 {lab=VDD}
N 1680 -830 1680 -860 {lab=VDD}
N 1680 -770 1680 -740 {lab=PB}
N 1680 -740 1680 -710 {lab=PB}
N 1720 -680 1740 -680 {lab=VCPI}
N 1680 -680 1660 -680 {lab=VDD}
N 1680 -650 1680 -620 {lab=OUTN}
N 1520 -800 1540 -800 {lab=YB}
N 1480 -800 1460 -800 {lab=VDD}
N 1480 -830 1480 -860 {lab=VDD}
N 1480 -770 1480 -740 {lab=QB}
N 1480 -740 1480 -710 {lab=QB}
N 1520 -680 1540 -680 {lab=VCPI}
N 1480 -680 1460 -680 {lab=VDD}
N 1480 -650 1480 -620 {lab=NB}
N 1180 -800 1160 -800 {lab=IBIAS}
N 1220 -800 1240 -800 {lab=VDD}
N 1220 -830 1220 -860 {lab=S5R}
N 1220 -770 1220 -740 {lab=IBIAS}
N 1180 -560 1180 -590 {lab=YA}
N 1220 -560 1220 -590 {lab=YB}
N 1120 -480 1090 -480 {lab=G3}
N 1180 -400 1180 -370 {lab=XA}
N 1220 -400 1220 -370 {lab=XB}
N 1280 -440 1310 -440 {lab=VSS}
N 1280 -220 1310 -220 {lab=XA}
N 1280 -180 1310 -180 {lab=XB}
N 1120 -220 1090 -220 {lab=INP}
N 1120 -180 1090 -180 {lab=INN}
N 1200 -120 1200 -90 {lab=VSS}
N 480 -150 460 -150 {lab=NA}
N 520 -150 540 -150 {lab=VSS}
N 520 -180 520 -210 {lab=D10A}
N 520 -120 520 -90 {lab=VSS}
N 780 -270 760 -270 {lab=VCNI}
N 820 -270 840 -270 {lab=VSS}
N 820 -300 820 -330 {lab=OUTN}
N 820 -240 820 -210 {lab=RA}
N 820 -210 820 -180 {lab=RA}
N 780 -150 760 -150 {lab=NA}
N 820 -150 840 -150 {lab=VSS}
N 820 -120 820 -90 {lab=VSS}
N 1920 -150 1940 -150 {lab=NB}
N 1880 -150 1860 -150 {lab=VSS}
N 1880 -180 1880 -210 {lab=D10B}
N 1880 -120 1880 -90 {lab=VSS}
N 1620 -270 1640 -270 {lab=VCNI}
N 1580 -270 1560 -270 {lab=VSS}
N 1580 -300 1580 -330 {lab=OUTP}
N 1580 -240 1580 -210 {lab=RB}
N 1580 -210 1580 -180 {lab=RB}
N 1620 -150 1640 -150 {lab=NB}
N 1580 -150 1560 -150 {lab=VSS}
N 1580 -120 1580 -90 {lab=VSS}
N 320 -950 320 -980 {lab=VDD}
N 320 -890 320 -860 {lab=S5A}
N 280 -920 260 -920 {lab=PD}
N 320 -920 340 -920 {lab=VDD}
N 2080 -950 2080 -980 {lab=VDD}
N 2080 -890 2080 -860 {lab=S5B}
N 2120 -920 2140 -920 {lab=PD}
N 2080 -920 2060 -920 {lab=VDD}
N 2420 -830 2420 -860 {lab=VDD}
N 2420 -770 2420 -740 {lab=PDB}
N 2380 -800 2360 -800 {lab=PD}
N 2420 -800 2440 -800 {lab=VDD}
N 2420 -650 2420 -680 {lab=PDB}
N 2420 -590 2420 -560 {lab=VSS}
N 2380 -620 2360 -620 {lab=PD}
N 2420 -620 2440 -620 {lab=VSS}
N 2720 -830 2720 -860 {lab=VCON}
N 2720 -770 2720 -740 {lab=G3}
N 2680 -800 2660 -800 {lab=PDB}
N 2720 -800 2740 -800 {lab=VSS}
N 2720 -650 2720 -680 {lab=G3}
N 2720 -590 2720 -560 {lab=VSS}
N 2680 -620 2660 -620 {lab=PD}
N 2720 -620 2740 -620 {lab=VSS}
N 520 -710 520 -740 {lab=D2A}
N 520 -650 520 -620 {lab=XA}
N 480 -680 460 -680 {lab=PDB}
N 520 -680 540 -680 {lab=VSS}
N 1880 -710 1880 -740 {lab=D2B}
N 1880 -650 1880 -620 {lab=XB}
N 1920 -680 1940 -680 {lab=PDB}
N 1880 -680 1860 -680 {lab=VSS}
N 1220 -950 1220 -980 {lab=VDD}
N 1220 -890 1220 -860 {lab=S5R}
N 1180 -920 1160 -920 {lab=VSS}
N 1220 -920 1240 -920 {lab=VDD}
N 520 -300 520 -330 {lab=NA}
N 520 -240 520 -210 {lab=D10A}
N 480 -270 460 -270 {lab=PDB}
N 520 -270 540 -270 {lab=VSS}
N 1880 -300 1880 -330 {lab=NB}
N 1880 -240 1880 -210 {lab=D10B}
N 1920 -270 1940 -270 {lab=PDB}
N 1880 -270 1860 -270 {lab=VSS}
N 3020 -830 3020 -860 {lab=VDD}
N 3020 -770 3020 -740 {lab=VCPI}
N 2980 -800 2960 -800 {lab=PDB}
N 3020 -800 3040 -800 {lab=VDD}
N 3020 -650 3020 -680 {lab=VCP}
N 3020 -590 3020 -560 {lab=VCPI}
N 2980 -620 2960 -620 {lab=PDB}
N 3020 -620 3040 -620 {lab=VSS}
N 3320 -830 3320 -860 {lab=VCNI}
N 3320 -770 3320 -740 {lab=VCN}
N 3280 -800 3260 -800 {lab=PD}
N 3320 -800 3340 -800 {lab=VDD}
N 3320 -650 3320 -680 {lab=VCNI}
N 3320 -590 3320 -560 {lab=VSS}
N 3280 -620 3260 -620 {lab=PD}
N 3320 -620 3340 -620 {lab=VSS}
C {devices/ipin.sym} 60 -1000 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 60 -970 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 60 -940 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 60 -910 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 60 -880 0 0 {name=p5 lab=VCON}
C {devices/ipin.sym} 60 -850 0 0 {name=p6 lab=VCP}
C {devices/ipin.sym} 60 -820 0 0 {name=p7 lab=VCN}
C {devices/iopin.sym} 60 -790 0 0 {name=p8 lab=IBIAS}
C {devices/ipin.sym} 60 -760 0 0 {name=p11 lab=PD}
C {devices/iopin.sym} 60 -730 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 60 -700 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M5A
W=3.3
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 340 -800 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -860 0 1 {name=l3 lab=S5A}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l4 lab=YA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -800 0 0 {name=M2A
W=8.5
L=10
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
C {devices/lab_pin.sym} 460 -800 0 0 {name=l5 lab=YA}
C {devices/lab_pin.sym} 540 -800 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 520 -860 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 -740 0 1 {name=l8 lab=D2A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -800 0 0 {name=M4A
W=8.5
L=10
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
C {devices/lab_pin.sym} 660 -800 0 0 {name=l9 lab=YA}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 720 -860 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 720 -740 0 1 {name=l12 lab=PA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -680 0 0 {name=M6A
W=4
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
C {devices/lab_pin.sym} 660 -680 0 0 {name=l13 lab=VCPI}
C {devices/lab_pin.sym} 740 -680 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l15 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 0 {name=M9A
W=8.5
L=10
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
C {devices/lab_pin.sym} 860 -800 0 0 {name=l16 lab=YA}
C {devices/lab_pin.sym} 940 -800 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 920 -860 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l19 lab=QA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -680 0 0 {name=M7A
W=4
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
C {devices/lab_pin.sym} 860 -680 0 0 {name=l20 lab=VCPI}
C {devices/lab_pin.sym} 940 -680 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l22 lab=NA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 1 {name=M5B
W=3.3
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -800 0 1 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 2060 -800 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 2080 -860 0 1 {name=l25 lab=S5B}
C {devices/lab_pin.sym} 2080 -740 0 1 {name=l26 lab=YB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -800 0 1 {name=M2B
W=8.5
L=10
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
C {devices/lab_pin.sym} 1940 -800 0 1 {name=l27 lab=YB}
C {devices/lab_pin.sym} 1860 -800 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1880 -860 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1880 -740 0 1 {name=l30 lab=D2B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -800 0 1 {name=M4B
W=8.5
L=10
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
C {devices/lab_pin.sym} 1740 -800 0 1 {name=l31 lab=YB}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1680 -860 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1680 -740 0 0 {name=l34 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -680 0 1 {name=M6B
W=4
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
C {devices/lab_pin.sym} 1740 -680 0 1 {name=l35 lab=VCPI}
C {devices/lab_pin.sym} 1660 -680 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l37 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -800 0 1 {name=M9B
W=8.5
L=10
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
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l38 lab=YB}
C {devices/lab_pin.sym} 1460 -800 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1480 -740 0 0 {name=l41 lab=QB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -680 0 1 {name=M7B
W=4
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
C {devices/lab_pin.sym} 1540 -680 0 1 {name=l42 lab=VCPI}
C {devices/lab_pin.sym} 1460 -680 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1480 -620 0 1 {name=l44 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M5R
W=3.3
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -800 0 0 {name=l45 lab=IBIAS}
C {devices/lab_pin.sym} 1240 -800 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1220 -860 0 1 {name=l47 lab=S5R}
C {devices/lab_pin.sym} 1220 -740 0 1 {name=l48 lab=IBIAS}
C {gm_regulator_pair.sym} 1200 -480 0 0 {name=X3}
C {devices/lab_pin.sym} 1180 -590 0 1 {name=l49 lab=YA}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l50 lab=YB}
C {devices/lab_pin.sym} 1090 -480 0 0 {name=l51 lab=G3}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l52 lab=XA}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l53 lab=XB}
C {devices/lab_pin.sym} 1310 -440 0 1 {name=l54 lab=VSS}
C {gm_input_pair.sym} 1200 -200 0 0 {name=X1}
C {devices/lab_pin.sym} 1310 -220 0 1 {name=l55 lab=XA}
C {devices/lab_pin.sym} 1310 -180 0 1 {name=l56 lab=XB}
C {devices/lab_pin.sym} 1090 -220 0 0 {name=l57 lab=INP}
C {devices/lab_pin.sym} 1090 -180 0 0 {name=l58 lab=INN}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M10A
W=4
L=10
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
C {devices/lab_pin.sym} 460 -150 0 0 {name=l60 lab=NA}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l62 lab=D10A}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -270 0 0 {name=M12A
W=4
L=1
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
C {devices/lab_pin.sym} 760 -270 0 0 {name=l64 lab=VCNI}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l66 lab=OUTN}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l67 lab=RA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M11A
W=4
L=10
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
C {devices/lab_pin.sym} 760 -150 0 0 {name=l68 lab=NA}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 1 {name=M10B
W=4
L=10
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
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l71 lab=NB}
C {devices/lab_pin.sym} 1860 -150 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1880 -210 0 1 {name=l73 lab=D10B}
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -270 0 1 {name=M12B
W=4
L=1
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
C {devices/lab_pin.sym} 1640 -270 0 1 {name=l75 lab=VCNI}
C {devices/lab_pin.sym} 1560 -270 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 1580 -210 0 0 {name=l78 lab=RB}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 1 {name=M11B
W=4
L=10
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
C {devices/lab_pin.sym} 1640 -150 0 1 {name=l79 lab=NB}
C {devices/lab_pin.sym} 1560 -150 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -920 0 0 {name=MS5A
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
C {devices/lab_pin.sym} 320 -980 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 260 -920 0 0 {name=l83 lab=PD}
C {devices/lab_pin.sym} 340 -920 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -920 0 1 {name=MS5B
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
C {devices/lab_pin.sym} 2080 -980 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2140 -920 0 1 {name=l86 lab=PD}
C {devices/lab_pin.sym} 2060 -920 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=MINVP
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
C {devices/lab_pin.sym} 2420 -860 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2420 -740 0 1 {name=l119 lab=PDB}
C {devices/lab_pin.sym} 2360 -800 0 0 {name=l120 lab=PD}
C {devices/lab_pin.sym} 2440 -800 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -620 0 0 {name=MINVN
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
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l122 lab=PDB}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2360 -620 0 0 {name=l124 lab=PD}
C {devices/lab_pin.sym} 2440 -620 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -800 0 0 {name=MSGP
W=2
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
C {devices/lab_pin.sym} 2720 -860 0 1 {name=l126 lab=VCON}
C {devices/lab_pin.sym} 2720 -740 0 1 {name=l127 lab=G3}
C {devices/lab_pin.sym} 2660 -800 0 0 {name=l128 lab=PDB}
C {devices/lab_pin.sym} 2740 -800 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -620 0 0 {name=MSGN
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
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l130 lab=G3}
C {devices/lab_pin.sym} 2720 -560 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2660 -620 0 0 {name=l132 lab=PD}
C {devices/lab_pin.sym} 2740 -620 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=MD2A
W=2
L=0.5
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
C {devices/lab_pin.sym} 520 -620 0 1 {name=l134 lab=XA}
C {devices/lab_pin.sym} 460 -680 0 0 {name=l135 lab=PDB}
C {devices/lab_pin.sym} 540 -680 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -680 0 1 {name=MD2B
W=2
L=0.5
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
C {devices/lab_pin.sym} 1880 -620 0 1 {name=l137 lab=XB}
C {devices/lab_pin.sym} 1940 -680 0 1 {name=l138 lab=PDB}
C {devices/lab_pin.sym} 1860 -680 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -920 0 0 {name=MS5R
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
C {devices/lab_pin.sym} 1220 -980 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 1160 -920 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1240 -920 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -270 0 0 {name=MD10A
W=2
L=0.5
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l143 lab=NA}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l144 lab=PDB}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -270 0 1 {name=MD10B
W=2
L=0.5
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
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l146 lab=NB}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l147 lab=PDB}
C {devices/lab_pin.sym} 1860 -270 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=MCPU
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
C {devices/lab_pin.sym} 3020 -860 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 3020 -740 0 1 {name=l150 lab=VCPI}
C {devices/lab_pin.sym} 2960 -800 0 0 {name=l151 lab=PDB}
C {devices/lab_pin.sym} 3040 -800 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -620 0 0 {name=MCPP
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
C {devices/lab_pin.sym} 3020 -680 0 1 {name=l153 lab=VCP}
C {devices/lab_pin.sym} 3020 -560 0 1 {name=l154 lab=VCPI}
C {devices/lab_pin.sym} 2960 -620 0 0 {name=l155 lab=PDB}
C {devices/lab_pin.sym} 3040 -620 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -800 0 0 {name=MCNP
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
C {devices/lab_pin.sym} 3320 -860 0 1 {name=l157 lab=VCNI}
C {devices/lab_pin.sym} 3320 -740 0 1 {name=l158 lab=VCN}
C {devices/lab_pin.sym} 3260 -800 0 0 {name=l159 lab=PD}
C {devices/lab_pin.sym} 3340 -800 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -620 0 0 {name=MCND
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
C {devices/lab_pin.sym} 3320 -680 0 1 {name=l161 lab=VCNI}
C {devices/lab_pin.sym} 3320 -560 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 3260 -620 0 0 {name=l163 lab=PD}
C {devices/lab_pin.sym} 3340 -620 0 1 {name=l164 lab=VSS}
