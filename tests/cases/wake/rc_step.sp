rc step, 1 kOhm into 1 nF, written as a binary raw file for the wake-up reader's cases
vstep in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n

.control
set filetype=binary
tran 0.1u 6u 0 0.1u
write rc_step.raw
set filetype=ascii
write rc_step_ascii.raw
.endc

.end
