* Level shifter delays, levels and holds
.param vcl = {min(vdd, 2.9)}
.param vhold = 1.3

* rails
Vcl vcl 0 {vcl}
Vcl1 vcl1 0 {vcl}
Vcl2 vcl2 0 {vcl}
Vlogic vlogic 0 {vlogic}
Vnolog nolog 0 0
Vhold hold 0 {vhold}

* input, a logic output with 1 ns edges behind 2 kOhm
Vin ind 0 pulse(0 {vlogic} 1u 1n 1n 4u 10u)
Rin ind in 2k

* normal, held low, held high
X1 vcl1 vlogic 0 in out1 outb1 0 0 level_shifter
X2 vcl2 vlogic 0 in out2 outb2 hold 0 level_shifter
X3 vcl vlogic 0 in out3 outb3 0 hold level_shifter

* VLOGIC missing, held low and held high
X4 vcl nolog 0 0 out4 outb4 hold 0 level_shifter
X5 vcl nolog 0 0 out5 outb5 0 hold level_shifter

* loads, 32 tree gates and 30 fF of wire
C1 out1 0 60f
C1b outb1 0 60f
C2 out2 0 60f
C3 out3 0 60f
C4 out4 0 60f
C5 out5 0 60f

.control
option method=gear reltol=1e-4
tran 1n 12u
let half = v(vlogic)[0]/2
let halfcl = v(vcl)[0]/2
meas tran delay_rise_ns trig v(in) val=$&half rise=1 targ v(out1) val=$&halfcl rise=1 > /dev/null
meas tran delay_fall_ns trig v(in) val=$&half fall=1 targ v(out1) val=$&halfcl fall=1 > /dev/null
meas tran high_v find v(out1) at=4u > /dev/null
meas tran low_v find v(out1) at=9u > /dev/null
meas tran outb_high_v find v(outb1) at=9u > /dev/null
meas tran outb_low_v find v(outb1) at=4u > /dev/null
meas tran hold_lo_max_v max v(out2) from=0.5u to=12u > /dev/null
meas tran hold_hi_min_v min v(out3) from=0.5u to=12u > /dev/null
meas tran nolog_lo_v find v(out4) at=10u > /dev/null
meas tran nolog_hi_v find v(out5) at=10u > /dev/null
meas tran vcl_static_na avg i(vcl1) from=7u to=10u > /dev/null
meas tran vcl_held_na avg i(vcl2) from=7u to=10u > /dev/null
meas tran vlogic_static_na avg i(vlogic) from=7u to=10u > /dev/null
echo "high_v = $&high_v"
echo "low_v = $&low_v"
echo "outb_high_v = $&outb_high_v"
echo "outb_low_v = $&outb_low_v"
echo "hold_lo_max_v = $&hold_lo_max_v"
echo "hold_hi_min_v = $&hold_hi_min_v"
echo "nolog_lo_v = $&nolog_lo_v"
echo "nolog_hi_v = $&nolog_hi_v"
let drise = delay_rise_ns*1e9
let dfall = delay_fall_ns*1e9
let icl = -vcl_static_na*1e9
let ilog = -vlogic_static_na*1e9
let ihold = -vcl_held_na*1e9
echo "delay_rise_ns = $&drise"
echo "delay_fall_ns = $&dfall"
echo "vcl_static_na = $&icl"
echo "vlogic_static_na = $&ilog"
echo "vcl_held_na = $&ihold"
.endc
.end
