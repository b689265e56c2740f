v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 300 -270 300 -230 {lab=TOP}
N 300 -170 300 -130 {lab=BOTTOM}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=BOTTOM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1
W=7.75
L=7.75
MF=8
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l2 lab=BOTTOM}
