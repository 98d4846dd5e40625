* Supply monitor power-up orders
.param tvin = 0
.param tlogic = 100u
.param tbias = 150u

* input, logic rail and bias current with their ramps
Vsup vsup 0 pwl(0 0 {tvin+1u} 0 {tvin+51u} {vdd})
Rsup vsup vin 0.05
Vlog vlogd 0 pwl(0 0 {tlogic+1u} 0 {tlogic+21u} {vlogic})
Rlog vlogd vlogic 10
Ib 0 ibp pwl(0 0 {tbias+1u} 0 {tbias+11u} 5u)
Rib ibp ib 1k
Rpad ib 0 100Meg ; pad leakage, keeps a missing IBIAS defined
Xbias vin 0 ib vbn vbnc vbp vbpc bias

* monitor and its real loads
Vam vin vinm 0
Xdut vinm 0 vlogic ib hold_l hold_b supply_monitor
Xclamp vin 0 vcl vbn vbp vclamp
Xls0 vcl vlogic 0 0 sel o0 hold_l 0 level_shifter
Xls1 vcl vlogic 0 0 t0 o1 hold_l 0 level_shifter
Xls2 vcl vlogic 0 0 t1 o2 hold_l 0 level_shifter
Xls3 vcl vlogic 0 0 t2 o3 hold_l 0 level_shifter
Xls4 vcl vlogic 0 0 t3 o4 hold_l 0 level_shifter
Xls5 vcl vlogic 0 0 t4 o5 0 hold_l level_shifter
Xls6 vcl vlogic 0 0 clk o6 hold_l 0 level_shifter
Chb hold_b 0 150f

.control
* A gmin of 0.1 nS and a 5 ns step limit keep the level shifters, unpowered at low VCL, from stalling the ramps with a too small timestep.
option method=gear reltol=1e-4 gmin=1e-10
let order = 0
while order < 2

  * VIN first, then VLOGIC and IBIAS; then the reverse
  if order = 0
    alterparam tvin = 0
    alterparam tlogic = 100u
    alterparam tbias = 150u
  else
    alterparam tvin = 100u
    alterparam tlogic = 0
    alterparam tbias = 20u
  end
  reset
  tran 20n 250u 0 5n
  if order = 0
    meas tran hl_min min v(hold_l) from=30u to=95u > /dev/null
    meas tran hb_min min v(hold_b) from=30u to=145u > /dev/null
    meas tran hl_up find v(hold_l) at=95u > /dev/null
    meas tran hb_up find v(hold_b) at=145u > /dev/null
    meas tran tr4_min min v(t4) from=30u to=95u > /dev/null
    meas tran sel_max max v(sel) from=30u to=95u > /dev/null
    meas tran t3_max max v(t3) from=30u to=95u > /dev/null
    echo "vin_first_hold_l_min_v = $&hl_min"
    echo "vin_first_hold_b_min_v = $&hb_min"
    echo "vin_first_hold_l_v = $&hl_up"
    echo "vin_first_hold_b_v = $&hb_up"
    echo "vin_first_trim4_min_v = $&tr4_min"
    echo "vin_first_sel18_max_v = $&sel_max"
    echo "vin_first_trim3_max_v = $&t3_max"
    meas tran t_hold when v(hold_l)=1.0 rise=1 > /dev/null
    meas tran vin_hold find v(vin) at=$&t_hold > /dev/null
    echo "vin_first_hold_l_valid_vin_v = $&vin_hold"
  else
    meas tran hl_max max v(hold_l) from=100u to=250u > /dev/null
    meas tran hb_max max v(hold_b) from=100u to=250u > /dev/null
    echo "vin_last_hold_l_max_v = $&hl_max"
    echo "vin_last_hold_b_max_v = $&hb_max"
  end
  meas tran hl_end find v(hold_l) at=249u > /dev/null
  meas tran hb_end find v(hold_b) at=249u > /dev/null
  meas tran iq avg i(vam) from=230u to=249u > /dev/null
  let iqu = iq*1e6
  if order = 0
    echo "hold_l_low_v = $&hl_end"
    echo "hold_b_low_v = $&hb_end"
    echo "monitor_ua = $&iqu"
  end
  let order = order + 1
end

.endc
.end
