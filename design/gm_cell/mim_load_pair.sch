v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -270 300 -230 {lab=TOPA}
N 300 -170 300 -130 {lab=BOTTOM}
N 500 -270 500 -230 {lab=TOPB}
N 500 -170 500 -130 {lab=BOTTOM}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=TOPA}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=TOPB}
C {devices/iopin.sym} 60 -360 0 0 {name=p3 lab=BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1A
W=7.75
L=7.75
MF=8
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C1B
W=7.75
L=7.75
MF=8
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l1 lab=TOPA}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l2 lab=BOTTOM}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l3 lab=TOPB}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l4 lab=BOTTOM}
