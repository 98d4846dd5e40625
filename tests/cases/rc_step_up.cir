RC step from 0 to 1 V at 1 us, 1 us time constant
V1 in 0 PWL(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n
.control
tran 5n 12u
wrdata rc_step_up.txt v(out) v(in)
.endc
.end
