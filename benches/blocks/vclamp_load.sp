* VCL level and pulse load
.param vtop = {vdd}

* supply through the input filter resistance
Vsup vsup 0 {vtop}
Rsup vsup vin 0.05
Ib vin ib 5u
Xbias vin 0 ib vbn vbnc vbp vbpc bias

Vcorner vdd_level 0 {vdd}
Vam vin vinc 0
Xdut vinc 0 vcl vbn vbp vclamp

* seven static level shifters
Vlogic vlogic 0 {vlogic}
Xls0 vcl vlogic 0 vlogic o0 ob0 0 0 level_shifter
Xls1 vcl vlogic 0 0 o1 ob1 0 0 level_shifter
Xls2 vcl vlogic 0 vlogic o2 ob2 0 0 level_shifter
Xls3 vcl vlogic 0 0 o3 ob3 0 0 level_shifter
Xls4 vcl vlogic 0 vlogic o4 ob4 0 0 level_shifter
Xls5 vcl vlogic 0 0 o5 ob5 0 0 level_shifter
Xls6 vcl vlogic 0 0 o6 ob6 0 0 level_shifter

* comparator stand-in, 3 pF of charge at 2.5 V in a 3 ns pulse each 20 us
Icmp vcl 0 pulse(0 2.5m 20u 0.5n 0.5n 2.5n 20u)

.control
option method=gear reltol=1e-4

* level against input voltage
let k = 0
let levels = vector(3)
let currents = vector(3)
let inputs = vector(3)
let inputs[0] = 2.7
let inputs[1] = 3.0
let inputs[2] = 3.6
while k < 3
  let vx = inputs[k]
  alter vsup dc = $&vx
  tran 10n 15u
  meas tran vclx avg v(vcl) from=10u to=15u > /dev/null
  meas tran ivin avg i(vam) from=10u to=15u > /dev/null
  let levels[k] = vclx
  let currents[k] = ivin*1e6
  let k = k + 1
end
let v27 = levels[0]
let v30 = levels[1]
let v36 = levels[2]
echo "vcl_2v7_v = $&v27"
echo "vcl_3v0_v = $&v30"
echo "vcl_3v6_v = $&v36"
let i27 = currents[0]
let i30 = currents[1]
let i36 = currents[2]
echo "clamp_2v7_ua = $&i27"
echo "clamp_3v0_ua = $&i30"
echo "clamp_3v6_ua = $&i36"

* pulse load at the corner's input
let vx = v(vdd_level)[0]
alter vsup dc = $&vx
tran 1n 60u
meas tran vcl_idle avg v(vcl) from=15u to=20u > /dev/null
meas tran vcl_low min v(vcl) from=20u to=40u > /dev/null
meas tran vcl_high max v(vcl) from=20u to=40u > /dev/null
meas tran iq avg i(vam) from=15u to=20u > /dev/null
let droop = (vcl_idle - vcl_low)*1e3
let peak = (vcl_high - vcl_idle)*1e3
let settle = vcl_idle - 0.01
meas tran back when v(vcl)=$&settle rise=1 from=20.001u > /dev/null
let recover = (back - 20u)*1e6
let ivin = iq*1e6
echo "vcl_v = $&vcl_idle"
echo "droop_mv = $&droop"
echo "overshoot_mv = $&peak"
echo "recover_10mv_us = $&recover"
echo "clamp_ua = $&ivin"
.endc
.end
