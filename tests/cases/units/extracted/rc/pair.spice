* pair, extracted by Magic
.subckt pair XA XB INP INN VSS
X0 VSS__label4xt7 VSS__label4xt4 VSS__label4xt6 VSS__label4xt5 sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0 ps=0 w=2.8 l=8.4
X1 XA__label0xt0 INP__label2xt0 VSS__label4xt15 VSS__label4xt14 sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
X2 XA__label0xt1 INP__label2xt1 VSS__label4xt13 VSS__label4xt12 sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
X3 XB__label1xt1 INN__label3xt0 VSS__label4xt3 VSS__label4xt2 sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
X4 VSS__label4xt11 VSS__label4xt8 VSS__label4xt10 VSS__label4xt9 sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0 ps=0 w=2.8 l=8.4
X5 VSS__label4xt1 INN__label3xt1 XB__label1xt0 VSS__label4xt0 sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8.4
Rw0 XB__label1xn12 XB__label1xt1 104.226
Rw1 XB__label1xn12 XB__label1xn15 0.390165
Rw2 XB XB__label1xn15 8.06533
Rw3 XB XB__label1xn4 5.54578
Rw4 XB__label1xn4 XB__label1xt0 91.7494
Rw5 XA XA__label0xn15 11.282
Rw6 XA__label0xn15 XA__label0xt0 742.11
Rw7 XA XA__label0xn0 8.56642
Rw8 XA__label0xn0 XA__label0xt1 742.11
Rw9 INN INN__label3xt0 54.9507
Rw10 INN INN__label3xt1 54.9507
Rw11 INP INP__label2xt0 58.1674
Rw12 INP INP__label2xt1 58.1674
Rw13 VSS VSS__label4xn2289 22.4123
Rw14 VSS__label4xn2289 VSS__label4xt0 9309.77
Rw15 VSS__label4xn2289 VSS__label4xt1 22571.6
Rw16 VSS__label4xn2289 VSS__label4xt2 5839.71
Rw17 VSS__label4xn2289 VSS__label4xt3 9.69096e+06
Rw18 VSS__label4xn2289 VSS__label4xt4 194.033
Rw19 VSS__label4xn2289 VSS__label4xt5 185425
Rw20 VSS__label4xn2289 VSS__label4xt6 10780.9
Rw21 VSS__label4xn2289 VSS__label4xt7 7109.39
Rw22 VSS__label4xn2289 VSS__label4xt8 59.6858
Rw23 VSS__label4xn2289 VSS__label4xt9 847.514
Rw24 VSS__label4xn2289 VSS__label4xt10 253.818
Rw25 VSS__label4xn2289 VSS__label4xt11 382.063
Rw26 VSS__label4xn2289 VSS__label4xt12 17416.5
Rw27 VSS__label4xn2289 VSS__label4xt13 11132.2
Rw28 VSS__label4xn2289 VSS__label4xt14 3043.87
Rw29 VSS__label4xn2289 VSS__label4xt15 776.383
Cw0 INN__label3xt0 INP__label2xt0 3.36218e-15
Cw1 INN__label3xt0 VSS 4.18573e-15
Cw2 INN__label3xt0 XA__label0xn0 9.2675e-18
.ends pair
