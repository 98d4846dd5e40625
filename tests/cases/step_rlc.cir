* Series RLC step at a damping of 0.42
.param lval=1u cval=1n rval={2 * 0.42 * sqrt(lval / cval)}
Vin in 0 pulse(0 1m 1u 1n 1n 1 2)
R1 in a {rval}
L1 a b {lval}
C1 b 0 {cval}
.control
set wr_singlescale
tran 1n 5u 0 1n
wrdata step_rlc.txt v(b)
.endc
.end
