* Supply monitor thresholds
Vsup vsup 0 {vdd}
Rsup vsup vin 0.05
Vlog vlogd 0 {vlogic}
Rlog vlogd vlogic 10
Ib 0 ibp 5u
Rib ibp ib 1k
Rpad ib 0 100Meg ; pad leakage, keeps a missing IBIAS defined
Xbias vin 0 ib vbn vbnc vbp vbpc bias

* monitor with the hold lines' gate load
Vam vin vinm 0
Xdut vinm 0 vlogic ib hold_l hold_b supply_monitor
Chl hold_l 0 150f
Chb hold_b 0 150f

.control
option method=gear reltol=1e-4

* rail and current with both supplies present
op
let rail = v(xdut.vm)
let iq = i(vam)*1e6
echo "rail_v = $&rail"
echo "monitor_ua = $&iq"
let vmhalf = v(xdut.vm)/2
set half = "$&vmhalf"

* VLOGIC threshold, rising and falling
* Output levels come from the power-up bench, because the sweeps' end points can land on a second DC solution with a missing supply.
dc vlog 0 1.2 0.002
meas dc thr_l when v(hold_l)=$half fall=1 > /dev/null
echo "vlogic_threshold_v = $&thr_l"
dc vlog 1.2 0 -0.002
meas dc thr_ld when v(hold_l)=$half rise=1 > /dev/null
echo "vlogic_threshold_down_v = $&thr_ld"

* IBIAS threshold, rising and falling
dc ib 0 5u 10n
meas dc thr_b when v(hold_b)=$half fall=1 > /dev/null
meas dc thr_pin find v(ib) when v(hold_b)=$half fall=1 > /dev/null
meas dc pin_on find v(ib) at=4.99u > /dev/null
let thr_bu = thr_b*1e6
echo "ibias_threshold_ua = $&thr_bu"
echo "ibias_pin_threshold_v = $&thr_pin"
echo "ibias_pin_v = $&pin_on"
dc ib 5u 0 -10n
meas dc thr_bd when v(hold_b)=$half rise=1 > /dev/null
let thr_bdu = thr_bd*1e6
echo "ibias_threshold_down_ua = $&thr_bdu"

.endc
.end
