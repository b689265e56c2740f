v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 320 -270 320 -230 {lab=E1}
N 320 -170 320 -130 {lab=VSS}
N 260 -200 300 -200 {lab=VSS}
N 580 -270 580 -230 {lab=E8}
N 580 -170 580 -130 {lab=VSS}
N 520 -200 560 -200 {lab=VSS}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=E1}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=E8}
C {devices/iopin.sym} 60 -360 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 -200 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 560 -200 0 0 {name=Q8
model=pnp_05v5_W0p68L0p68
m=8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l1 lab=E1}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l4 lab=E8}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l6 lab=VSS}
