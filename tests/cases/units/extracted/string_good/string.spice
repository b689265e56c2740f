* string, extracted by Magic
.subckt string A B C VSS
X0 VSS__label3xt0 VSS__label3xt1 VSS__label3xt2 sky130_fd_pr__res_high_po_0p35 l=27
X1 A__label0xt0 net_0_655_n31_16__a_131_n6232t0 VSS__label3xt3 sky130_fd_pr__res_high_po_0p35 l=27
X2 net_0_655_n31_16 C__label2xt0 VSS__label3xt4 sky130_fd_pr__res_high_po_0p35 l=27
X3 C__label2xt1 net_2_315_n2_16 VSS__label3xt5 sky130_fd_pr__res_high_po_0p35 l=27
X4 net_3_145_n31_16 net_2_315_n2_16__a_463_n432t0 VSS__label3xt6 sky130_fd_pr__res_high_po_0p35 l=27
X5 B__label1xt0 net_3_145_n31_16 VSS__label3xt7 sky130_fd_pr__res_high_po_0p35 l=27
X6 VSS__label3xt8 VSS__label3xt9 VSS__label3xt10 sky130_fd_pr__res_high_po_0p35 l=27
Rw0 A A__label0xt0 12.4831
Rw1 B B__label1xt0 12.4831
Rw2 C C__label2xt0 6.92202
Rw3 C C__label2xt1 6.92202
Rw4 net_0_655_n31_16 net_0_655_n31_16__a_131_n6232t0 3.58116
Rw5 net_2_315_n2_16 net_2_315_n2_16__a_463_n432t0 3.58116
Rw6 VSS VSS__label3xn40 18.0373
Rw7 VSS__label3xn40 VSS__label3xt0 45.112
Rw8 VSS__label3xn40 VSS__label3xt1 45.112
Rw9 VSS__label3xn40 VSS__label3xt2 120.84
Rw10 VSS__label3xn40 VSS__label3xt3 120.84
Rw11 VSS__label3xn40 VSS__label3xt4 131.03
Rw12 VSS__label3xn40 VSS__label3xt5 131.03
Rw13 VSS__label3xn40 VSS__label3xt6 140.3
Rw14 VSS__label3xn40 VSS__label3xt7 140.3
Rw15 VSS__label3xn40 VSS__label3xt8 45.112
Rw16 VSS__label3xn40 VSS__label3xt9 45.112
Rw17 VSS__label3xn40 VSS__label3xt10 120.84
Cw0 net_0_655_n31_16 VSS 2.1337e-15
Cw1 C VSS 3.0541e-15
.ends string
