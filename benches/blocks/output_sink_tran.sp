* Output sink recovery and cut-off pull-down
.param leak = 14u

* input
Vsup vsup 0 {vdd}
Rsup vsup vin 0.05

* overshoot: 1.8 V range, VOUT starts 0.5 V high, E in its normal range
Iba 0 iba 5u
Xbiasa vin 0 iba vbna vbnca vbpa vbpca bias
Vref vrefd 0 0.6
Rref vrefd vref 10k
Vea vin ea 1.6
Vsa sa 0 2.5
Xdiva outa 0 vfba sa 0 0 sa 0 sa 0 sa 0 sa sa 0 divider
Ileaka vin outa {leak}
Xsinka vin 0 outa vfba vref ea 0 vbna vbpa output_sink
Cesra outa esra 1u ic=2.3
Resra esra 0 0.1

* cut-off: IBIAS missing, HOLD_B from the monitor, E at the top rail
Ibb 0 ibb 0
Rpad ibb 0 100Meg
Vlogic vlogic 0 {vlogic}
Xbiasb vin 0 ibb vbnb vbncb vbpb vbpcb bias
Xmon vin 0 vlogic ibb holdl holdb supply_monitor
Xdivb outb 0 vfbb 0 sa 0 sa 0 sa 0 sa 0 sa sa 0 divider
Ileakb vin outb {leak}
Xsinkb vin 0 outb vfbb vref vin holdb vbnb vbpb output_sink
Cesrb outb esrb 1u ic=0
Resrb esrb 0 0.1

.control
option method=gear reltol=1e-4

* cut-off operating point
op
let vop = v(outb)*1e3
echo "cutoff_vout_op_mv = $&vop"

* overshoot recovery and cut-off from power-up
tran 0.1u 200u uic
meas tran back when v(outa)=1.9 fall=1 > /dev/null
meas tran floor_a min v(outa) from=0 to=200u > /dev/null
meas tran hold_peak max v(outb) from=0 to=200u > /dev/null
meas tran hold_end find v(outb) at=199u > /dev/null
meas tran hold_gate find v(holdb) at=199u > /dev/null
let back_us = back*1e6
let floor_v = floor_a
let hold_mv = hold_end*1e3
echo "overshoot_to_1v9_us = $&back_us"
echo "overshoot_floor_v = $&floor_v"
let peak_mv = hold_peak*1e3
echo "cutoff_vout_mv = $&hold_mv"
echo "cutoff_vout_peak_mv = $&peak_mv"
echo "cutoff_hold_b_v = $&hold_gate"
.endc
.end
