Band-pass loop, gain 10, high-pass 10 kHz, poles 1 and 3 MHz, worst margin at the upper crossing
V1 inj 0 dc 0 ac 1
E1 n1 0 inj 0 -10
C1 n1 n2 15.91549n
R1 n2 0 1k
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 159.1549p
E3 n5 0 n4 0 1
R3 n5 ret 1k
C3 ret 0 53.05165p
.control
ac dec 50 10 100meg
let t = -v(ret)/v(inj)
wrdata loop_band_pass_high.txt t
.endc
.end
