** a tap in each resistor, R1 from A through N1 to C and R2 from C through N3 to B
.subckt tapped_string A B C N1 N3 VSS
*.PININFO A:B B:B C:B N1:B N3:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends

** the same string, declared with R2 first
.subckt tapped_string_reversed A B C N1 N3 VSS
*.PININFO A:B B:B C:B N1:B N3:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends

** the same string in two rows
.subckt tapped_rows A B C N1 N3 VSS
*.PININFO A:B B:B C:B N1:B N3:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends

** one row of four segments each, tapped at both outer joints of R1 and the last joint of R2
.subckt edge_taps A B C N1 N3 N6 VSS
*.PININFO A:B B:B C:B N1:B N3:B N6:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 N2 N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_3 N3 N2 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_4 C N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N4 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 N5 N4 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_3 N6 N5 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_4 B N6 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends

** no tap but the centre C that both resistors share, as in gm_cm_sense
.subckt centre_tap A B C VSS
*.PININFO A:B B:B C:B VSS:B
XR1_1 N1 A VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR1_2 C N1 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_1 N3 C VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
XR2_2 B N3 VSS sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m=1
.ends
