.subckt demo_mirror Y VCP X P Q OUT N VDD
XM2 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XM4 P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XM9 Q Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XM6 OUT VCP P VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
XM7 N VCP Q VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=2 m=2
.ends

.subckt short_cascode Y VCP X P OUT VDD
XM2 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XM4 P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XM6 OUT VCP P VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=1 m=1
.ends

.subckt odd_ratio Y X P VDD
XM2 X Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XM4 P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=3 m=3
.ends
