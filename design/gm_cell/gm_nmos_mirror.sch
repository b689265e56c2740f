v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -420 0 0 {name=p1 lab=VCN}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 60 -360 0 0 {name=p3 lab=R}
C {devices/iopin.sym} 60 -330 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 60 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M10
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
N 280 -200 260 -200 {lab=N}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l1 lab=N}
N 320 -200 340 -200 {lab=VSS}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l2 lab=VSS}
N 320 -230 320 -260 {lab=N}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l3 lab=N}
N 320 -170 320 -140 {lab=VSS}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M11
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
N 480 -200 460 -200 {lab=N}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l5 lab=N}
N 520 -200 540 -200 {lab=VSS}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l6 lab=VSS}
N 520 -230 520 -260 {lab=R}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l7 lab=R}
N 520 -170 520 -140 {lab=VSS}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M12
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
N 680 -200 660 -200 {lab=VCN}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l9 lab=VCN}
N 720 -200 740 -200 {lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l10 lab=VSS}
N 720 -230 720 -260 {lab=OUT}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l11 lab=OUT}
N 720 -170 720 -140 {lab=R}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l12 lab=R}
