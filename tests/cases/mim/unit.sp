one kit MiM unit at 1 MHz

vdrive drive 0 dc 0 ac 1
vtop drive top 0
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = mag(vtop#branch) / (2 * pi * 1e6) * 1e15
echo unit_ff = $&unit_ff
.endc

.end
