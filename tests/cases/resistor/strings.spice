** two 2-segment resistors, as xschem writes them
.subckt demo_string A B C VSS
*.PININFO A:B B:B C:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends

** R2 has a third segment that the pattern does not hold
.subckt extra_segment A B C VSS
*.PININFO A:B B:B C:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 N4 N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_3 B N4 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends

** a segment length off the generator's 0.01 um grid
.subckt odd_length A B C VSS
*.PININFO A:B B:B C:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2.005 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2.005 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2.005 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2.005 mult=1 m=1
.ends

** port D is on no joint of the string
.subckt stray_port A B C D VSS
*.PININFO A:B B:B C:B D:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends
