Inverting loop, gain 1000, poles at 1 kHz and 1 MHz
V1 inj 0 dc 0 ac 1
E1 n1 0 inj 0 -1000
R1 n1 n2 1k
C1 n2 0 159.1549n
E2 n3 0 n2 0 1
R2 n3 ret 1k
C2 ret 0 159.1549p
.control
ac dec 50 10 100meg
let t = -v(ret)/v(inj)
wrdata loop_two_pole.txt t
.endc
.end
