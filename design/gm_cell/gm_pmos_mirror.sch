v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -420 0 0 {name=p1 lab=Y}
C {devices/ipin.sym} 60 -390 0 0 {name=p2 lab=VCP}
C {devices/iopin.sym} 60 -360 0 0 {name=p3 lab=X}
C {devices/iopin.sym} 60 -330 0 0 {name=p4 lab=P}
C {devices/iopin.sym} 60 -300 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} 60 -270 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 60 -240 0 0 {name=p7 lab=N}
C {devices/iopin.sym} 60 -210 0 0 {name=p8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M2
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
N 280 -200 260 -200 {lab=Y}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l1 lab=Y}
N 320 -200 340 -200 {lab=VDD}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l2 lab=VDD}
N 320 -230 320 -260 {lab=VDD}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l3 lab=VDD}
N 320 -170 320 -140 {lab=X}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l4 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M4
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
N 480 -200 460 -200 {lab=Y}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l5 lab=Y}
N 520 -200 540 -200 {lab=VDD}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l6 lab=VDD}
N 520 -230 520 -260 {lab=VDD}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l7 lab=VDD}
N 520 -170 520 -140 {lab=P}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l8 lab=P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M9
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
N 680 -200 660 -200 {lab=Y}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l9 lab=Y}
N 720 -200 740 -200 {lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l10 lab=VDD}
N 720 -230 720 -260 {lab=VDD}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l11 lab=VDD}
N 720 -170 720 -140 {lab=Q}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l12 lab=Q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M6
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
N 880 -200 860 -200 {lab=VCP}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l13 lab=VCP}
N 920 -200 940 -200 {lab=VDD}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l14 lab=VDD}
N 920 -230 920 -260 {lab=P}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l15 lab=P}
N 920 -170 920 -140 {lab=OUT}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l16 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=M7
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
N 1080 -200 1060 -200 {lab=VCP}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l17 lab=VCP}
N 1120 -200 1140 -200 {lab=VDD}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l18 lab=VDD}
N 1120 -230 1120 -260 {lab=Q}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l19 lab=Q}
N 1120 -170 1120 -140 {lab=N}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l20 lab=N}
