Inverting loop without gain, peak 5.6e-5, as the V loop read on an unregulated operating point
V1 inj 0 dc 0 ac 1
E1 n1 0 inj 0 -5.6e-5
R1 n1 ret 1k
C1 ret 0 159.1549n
.control
ac dec 40 10m 100meg
let t = -v(ret)/v(inj)
wrdata loop_dead.txt t
.endc
.end
