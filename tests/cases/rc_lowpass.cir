RC low-pass with a 1 kHz corner
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 159.1549n
.control
ac dec 50 10 100meg
let h = v(out)/v(in)
wrdata rc_lowpass.txt h
.endc
.end
