v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 60 -360 0 0 {name=p3 lab=C}
C {devices/iopin.sym} 60 -330 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -420 0 0 {name=R1_1
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -320 0 0 {name=R1_2
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -220 0 0 {name=R1_3
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -120 0 0 {name=R1_4
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -20 0 0 {name=R1_5
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 80 0 0 {name=R1_6
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 180 0 0 {name=R1_7
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 280 0 0 {name=R1_8
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 380 0 0 {name=R1_9
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 480 0 0 {name=R1_10
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 580 0 0 {name=R1_11
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 680 0 0 {name=R1_12
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 780 0 0 {name=R1_13
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 880 0 0 {name=R1_14
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 980 0 0 {name=R1_15
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1080 0 0 {name=R1_16
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1180 0 0 {name=R1_17
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1280 0 0 {name=R1_18
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -450 0 1 {name=lR1p1 lab=A}
C {devices/lab_pin.sym} 300 -390 0 1 {name=lR1m1 lab=N1}
C {devices/lab_pin.sym} 280 -420 0 0 {name=lR1b1 lab=VSS}
C {devices/lab_pin.sym} 300 -350 0 1 {name=lR1p2 lab=N1}
C {devices/lab_pin.sym} 300 -290 0 1 {name=lR1m2 lab=N2}
C {devices/lab_pin.sym} 280 -320 0 0 {name=lR1b2 lab=VSS}
C {devices/lab_pin.sym} 300 -250 0 1 {name=lR1p3 lab=N2}
C {devices/lab_pin.sym} 300 -190 0 1 {name=lR1m3 lab=N3}
C {devices/lab_pin.sym} 280 -220 0 0 {name=lR1b3 lab=VSS}
C {devices/lab_pin.sym} 300 -150 0 1 {name=lR1p4 lab=N3}
C {devices/lab_pin.sym} 300 -90 0 1 {name=lR1m4 lab=N4}
C {devices/lab_pin.sym} 280 -120 0 0 {name=lR1b4 lab=VSS}
C {devices/lab_pin.sym} 300 -50 0 1 {name=lR1p5 lab=N4}
C {devices/lab_pin.sym} 300 10 0 1 {name=lR1m5 lab=N5}
C {devices/lab_pin.sym} 280 -20 0 0 {name=lR1b5 lab=VSS}
C {devices/lab_pin.sym} 300 50 0 1 {name=lR1p6 lab=N5}
C {devices/lab_pin.sym} 300 110 0 1 {name=lR1m6 lab=N6}
C {devices/lab_pin.sym} 280 80 0 0 {name=lR1b6 lab=VSS}
C {devices/lab_pin.sym} 300 150 0 1 {name=lR1p7 lab=N6}
C {devices/lab_pin.sym} 300 210 0 1 {name=lR1m7 lab=N7}
C {devices/lab_pin.sym} 280 180 0 0 {name=lR1b7 lab=VSS}
C {devices/lab_pin.sym} 300 250 0 1 {name=lR1p8 lab=N7}
C {devices/lab_pin.sym} 300 310 0 1 {name=lR1m8 lab=N8}
C {devices/lab_pin.sym} 280 280 0 0 {name=lR1b8 lab=VSS}
C {devices/lab_pin.sym} 300 350 0 1 {name=lR1p9 lab=N8}
C {devices/lab_pin.sym} 300 410 0 1 {name=lR1m9 lab=N9}
C {devices/lab_pin.sym} 280 380 0 0 {name=lR1b9 lab=VSS}
C {devices/lab_pin.sym} 300 450 0 1 {name=lR1p10 lab=N9}
C {devices/lab_pin.sym} 300 510 0 1 {name=lR1m10 lab=N10}
C {devices/lab_pin.sym} 280 480 0 0 {name=lR1b10 lab=VSS}
C {devices/lab_pin.sym} 300 550 0 1 {name=lR1p11 lab=N10}
C {devices/lab_pin.sym} 300 610 0 1 {name=lR1m11 lab=N11}
C {devices/lab_pin.sym} 280 580 0 0 {name=lR1b11 lab=VSS}
C {devices/lab_pin.sym} 300 650 0 1 {name=lR1p12 lab=N11}
C {devices/lab_pin.sym} 300 710 0 1 {name=lR1m12 lab=N12}
C {devices/lab_pin.sym} 280 680 0 0 {name=lR1b12 lab=VSS}
C {devices/lab_pin.sym} 300 750 0 1 {name=lR1p13 lab=N12}
C {devices/lab_pin.sym} 300 810 0 1 {name=lR1m13 lab=N13}
C {devices/lab_pin.sym} 280 780 0 0 {name=lR1b13 lab=VSS}
C {devices/lab_pin.sym} 300 850 0 1 {name=lR1p14 lab=N13}
C {devices/lab_pin.sym} 300 910 0 1 {name=lR1m14 lab=N14}
C {devices/lab_pin.sym} 280 880 0 0 {name=lR1b14 lab=VSS}
C {devices/lab_pin.sym} 300 950 0 1 {name=lR1p15 lab=N14}
C {devices/lab_pin.sym} 300 1010 0 1 {name=lR1m15 lab=N15}
C {devices/lab_pin.sym} 280 980 0 0 {name=lR1b15 lab=VSS}
C {devices/lab_pin.sym} 300 1050 0 1 {name=lR1p16 lab=N15}
C {devices/lab_pin.sym} 300 1110 0 1 {name=lR1m16 lab=N16}
C {devices/lab_pin.sym} 280 1080 0 0 {name=lR1b16 lab=VSS}
C {devices/lab_pin.sym} 300 1150 0 1 {name=lR1p17 lab=N16}
C {devices/lab_pin.sym} 300 1210 0 1 {name=lR1m17 lab=N17}
C {devices/lab_pin.sym} 280 1180 0 0 {name=lR1b17 lab=VSS}
C {devices/lab_pin.sym} 300 1250 0 1 {name=lR1p18 lab=N17}
C {devices/lab_pin.sym} 300 1310 0 1 {name=lR1m18 lab=C}
C {devices/lab_pin.sym} 280 1280 0 0 {name=lR1b18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -420 0 0 {name=R2_1
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -320 0 0 {name=R2_2
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -220 0 0 {name=R2_3
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -120 0 0 {name=R2_4
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -20 0 0 {name=R2_5
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 80 0 0 {name=R2_6
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 180 0 0 {name=R2_7
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 280 0 0 {name=R2_8
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 380 0 0 {name=R2_9
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 480 0 0 {name=R2_10
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 580 0 0 {name=R2_11
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 680 0 0 {name=R2_12
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 780 0 0 {name=R2_13
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 880 0 0 {name=R2_14
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 980 0 0 {name=R2_15
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1080 0 0 {name=R2_16
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1180 0 0 {name=R2_17
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1280 0 0 {name=R2_18
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -450 0 1 {name=lR2p1 lab=C}
C {devices/lab_pin.sym} 500 -390 0 1 {name=lR2m1 lab=N19}
C {devices/lab_pin.sym} 480 -420 0 0 {name=lR2b1 lab=VSS}
C {devices/lab_pin.sym} 500 -350 0 1 {name=lR2p2 lab=N19}
C {devices/lab_pin.sym} 500 -290 0 1 {name=lR2m2 lab=N20}
C {devices/lab_pin.sym} 480 -320 0 0 {name=lR2b2 lab=VSS}
C {devices/lab_pin.sym} 500 -250 0 1 {name=lR2p3 lab=N20}
C {devices/lab_pin.sym} 500 -190 0 1 {name=lR2m3 lab=N21}
C {devices/lab_pin.sym} 480 -220 0 0 {name=lR2b3 lab=VSS}
C {devices/lab_pin.sym} 500 -150 0 1 {name=lR2p4 lab=N21}
C {devices/lab_pin.sym} 500 -90 0 1 {name=lR2m4 lab=N22}
C {devices/lab_pin.sym} 480 -120 0 0 {name=lR2b4 lab=VSS}
C {devices/lab_pin.sym} 500 -50 0 1 {name=lR2p5 lab=N22}
C {devices/lab_pin.sym} 500 10 0 1 {name=lR2m5 lab=N23}
C {devices/lab_pin.sym} 480 -20 0 0 {name=lR2b5 lab=VSS}
C {devices/lab_pin.sym} 500 50 0 1 {name=lR2p6 lab=N23}
C {devices/lab_pin.sym} 500 110 0 1 {name=lR2m6 lab=N24}
C {devices/lab_pin.sym} 480 80 0 0 {name=lR2b6 lab=VSS}
C {devices/lab_pin.sym} 500 150 0 1 {name=lR2p7 lab=N24}
C {devices/lab_pin.sym} 500 210 0 1 {name=lR2m7 lab=N25}
C {devices/lab_pin.sym} 480 180 0 0 {name=lR2b7 lab=VSS}
C {devices/lab_pin.sym} 500 250 0 1 {name=lR2p8 lab=N25}
C {devices/lab_pin.sym} 500 310 0 1 {name=lR2m8 lab=N26}
C {devices/lab_pin.sym} 480 280 0 0 {name=lR2b8 lab=VSS}
C {devices/lab_pin.sym} 500 350 0 1 {name=lR2p9 lab=N26}
C {devices/lab_pin.sym} 500 410 0 1 {name=lR2m9 lab=N27}
C {devices/lab_pin.sym} 480 380 0 0 {name=lR2b9 lab=VSS}
C {devices/lab_pin.sym} 500 450 0 1 {name=lR2p10 lab=N27}
C {devices/lab_pin.sym} 500 510 0 1 {name=lR2m10 lab=N28}
C {devices/lab_pin.sym} 480 480 0 0 {name=lR2b10 lab=VSS}
C {devices/lab_pin.sym} 500 550 0 1 {name=lR2p11 lab=N28}
C {devices/lab_pin.sym} 500 610 0 1 {name=lR2m11 lab=N29}
C {devices/lab_pin.sym} 480 580 0 0 {name=lR2b11 lab=VSS}
C {devices/lab_pin.sym} 500 650 0 1 {name=lR2p12 lab=N29}
C {devices/lab_pin.sym} 500 710 0 1 {name=lR2m12 lab=N30}
C {devices/lab_pin.sym} 480 680 0 0 {name=lR2b12 lab=VSS}
C {devices/lab_pin.sym} 500 750 0 1 {name=lR2p13 lab=N30}
C {devices/lab_pin.sym} 500 810 0 1 {name=lR2m13 lab=N31}
C {devices/lab_pin.sym} 480 780 0 0 {name=lR2b13 lab=VSS}
C {devices/lab_pin.sym} 500 850 0 1 {name=lR2p14 lab=N31}
C {devices/lab_pin.sym} 500 910 0 1 {name=lR2m14 lab=N32}
C {devices/lab_pin.sym} 480 880 0 0 {name=lR2b14 lab=VSS}
C {devices/lab_pin.sym} 500 950 0 1 {name=lR2p15 lab=N32}
C {devices/lab_pin.sym} 500 1010 0 1 {name=lR2m15 lab=N33}
C {devices/lab_pin.sym} 480 980 0 0 {name=lR2b15 lab=VSS}
C {devices/lab_pin.sym} 500 1050 0 1 {name=lR2p16 lab=N33}
C {devices/lab_pin.sym} 500 1110 0 1 {name=lR2m16 lab=N34}
C {devices/lab_pin.sym} 480 1080 0 0 {name=lR2b16 lab=VSS}
C {devices/lab_pin.sym} 500 1150 0 1 {name=lR2p17 lab=N34}
C {devices/lab_pin.sym} 500 1210 0 1 {name=lR2m17 lab=N35}
C {devices/lab_pin.sym} 480 1180 0 0 {name=lR2b17 lab=VSS}
C {devices/lab_pin.sym} 500 1250 0 1 {name=lR2p18 lab=N35}
C {devices/lab_pin.sym} 500 1310 0 1 {name=lR2m18 lab=B}
C {devices/lab_pin.sym} 480 1280 0 0 {name=lR2b18 lab=VSS}
