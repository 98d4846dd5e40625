RC step from 2 to 1 V at 1 us, 2 us time constant
V1 in 0 PWL(0 2 1u 2 1.001u 1)
R1 in out 2k
C1 out 0 1n
.ic v(out)=2
.control
tran 5n 25u uic
wrdata rc_step_down.txt v(out) v(in)
.endc
.end
