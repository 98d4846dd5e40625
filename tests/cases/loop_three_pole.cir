Inverting loop, gain 4, three poles at 1 MHz
V1 inj 0 dc 0 ac 1
E1 n1 0 inj 0 -4
R1 n1 n2 1k
C1 n2 0 159.1549p
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.1549p
E3 n5 0 n4 0 1
R3 n5 ret 1k
C3 ret 0 159.1549p
.control
ac dec 50 10 100meg
let t = -v(ret)/v(inj)
wrdata loop_three_pole.txt t
.endc
.end
