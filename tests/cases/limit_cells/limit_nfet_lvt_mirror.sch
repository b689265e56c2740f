v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -690 0 0 {name=p1 lab=G}
C {devices/ipin.sym} 60 -660 0 0 {name=p2 lab=VC}
C {devices/iopin.sym} 60 -630 0 0 {name=p3 lab=D1}
C {devices/iopin.sym} 60 -600 0 0 {name=p4 lab=D2}
C {devices/iopin.sym} 60 -570 0 0 {name=p5 lab=D3}
C {devices/iopin.sym} 60 -540 0 0 {name=p6 lab=D4}
C {devices/iopin.sym} 60 -510 0 0 {name=p7 lab=OUT1}
C {devices/iopin.sym} 60 -480 0 0 {name=p8 lab=OUT2}
C {devices/iopin.sym} 60 -450 0 0 {name=p9 lab=OUT3}
C {devices/iopin.sym} 60 -420 0 0 {name=p10 lab=OUT4}
C {devices/iopin.sym} 60 -390 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 240 -200 280 -200 {lab=G}
N 320 -270 320 -230 {lab=D1}
N 320 -170 320 -130 {lab=VSS}
N 320 -200 360 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MC1
W=0.42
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
N 240 -420 280 -420 {lab=VC}
N 320 -490 320 -450 {lab=OUT1}
N 320 -390 320 -350 {lab=D1}
N 320 -420 360 -420 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -200 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 490 -200 530 -200 {lab=G}
N 570 -270 570 -230 {lab=D2}
N 570 -170 570 -130 {lab=VSS}
N 570 -200 610 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 -420 0 0 {name=MC2
W=0.42
L=0.15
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
N 490 -420 530 -420 {lab=VC}
N 570 -490 570 -450 {lab=OUT2}
N 570 -390 570 -350 {lab=D2}
N 570 -420 610 -420 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 740 -200 780 -200 {lab=G}
N 820 -270 820 -230 {lab=D3}
N 820 -170 820 -130 {lab=VSS}
N 820 -200 860 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=MC3
W=0.42
L=0.15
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
N 740 -420 780 -420 {lab=VC}
N 820 -490 820 -450 {lab=OUT3}
N 820 -390 820 -350 {lab=D3}
N 820 -420 860 -420 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -200 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 990 -200 1030 -200 {lab=G}
N 1070 -270 1070 -230 {lab=D4}
N 1070 -170 1070 -130 {lab=VSS}
N 1070 -200 1110 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -420 0 0 {name=MC4
W=0.42
L=0.15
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
N 990 -420 1030 -420 {lab=VC}
N 1070 -490 1070 -450 {lab=OUT4}
N 1070 -390 1070 -350 {lab=D4}
N 1070 -420 1110 -420 {lab=VSS}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l2 lab=D1}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l5 lab=VC}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l6 lab=OUT1}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l7 lab=D1}
C {devices/lab_pin.sym} 360 -420 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 490 -200 0 0 {name=l9 lab=G}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l10 lab=D2}
C {devices/lab_pin.sym} 570 -130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 610 -200 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 490 -420 0 0 {name=l13 lab=VC}
C {devices/lab_pin.sym} 570 -490 0 1 {name=l14 lab=OUT2}
C {devices/lab_pin.sym} 570 -350 0 1 {name=l15 lab=D2}
C {devices/lab_pin.sym} 610 -420 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l18 lab=D3}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 740 -420 0 0 {name=l21 lab=VC}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l22 lab=OUT3}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l23 lab=D3}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 990 -200 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l26 lab=D4}
C {devices/lab_pin.sym} 1070 -130 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1110 -200 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 990 -420 0 0 {name=l29 lab=VC}
C {devices/lab_pin.sym} 1070 -490 0 1 {name=l30 lab=OUT4}
C {devices/lab_pin.sym} 1070 -350 0 1 {name=l31 lab=D4}
C {devices/lab_pin.sym} 1110 -420 0 1 {name=l32 lab=VSS}
