v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 240 -200 280 -200 {lab=INA}
N 320 -270 320 -230 {lab=DA}
N 320 -170 320 -130 {lab=VSS}
N 320 -200 360 -200 {lab=VSS}
N 500 -200 540 -200 {lab=INB}
N 580 -270 580 -230 {lab=DB}
N 580 -170 580 -130 {lab=VSS}
N 580 -200 620 -200 {lab=VSS}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} 60 -360 0 0 {name=p3 lab=INA}
C {devices/ipin.sym} 60 -330 0 0 {name=p4 lab=INB}
C {devices/iopin.sym} 60 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -200 0 0 {name=MB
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
C {devices/lab_pin.sym} 240 -200 0 0 {name=l1 lab=INA}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l2 lab=DA}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l6 lab=DB}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 lab=VSS}
