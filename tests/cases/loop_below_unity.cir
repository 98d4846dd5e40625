Inverting loop that never reaches unity gain, peak 0.2
V1 inj 0 dc 0 ac 1
E1 n1 0 inj 0 -0.2
R1 n1 ret 1k
C1 ret 0 159.1549n
.control
ac dec 50 10 100meg
let t = -v(ret)/v(inj)
wrdata loop_below_unity.txt t
.endc
.end
