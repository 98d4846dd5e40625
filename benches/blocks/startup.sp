* Start-up of the self-biased rails
.param tramp=1u

* input ramp through the input filter resistance, no IBIAS
Vsup vsup 0 PWL(0 0 10u 0 {10u + tramp} {vdd})
Rsup vsup vin 0.05

* clamped rail with the select filter and seven shifters as its load
Xclamp vin 0 vcl 0 0 vclamp
Xfilter vcl 0 vsel select_filter
Vlogic vlogic 0 0
Xls0 vsel vlogic 0 0 o0 ob0 0 0 level_shifter
Xls1 vsel vlogic 0 0 o1 ob1 0 0 level_shifter
Xls2 vsel vlogic 0 0 o2 ob2 0 0 level_shifter
Xls3 vsel vlogic 0 0 o3 ob3 0 0 level_shifter
Xls4 vsel vlogic 0 0 o4 ob4 0 0 level_shifter
Xls5 vsel vlogic 0 0 o5 ob5 0 0 level_shifter
Xls6 vcl vlogic 0 0 o6 ob6 0 0 level_shifter

* supply monitor with both of its inputs missing
Xmonitor vin 0 vlogic 0 hold_l hold_b supply_monitor

.options method=gear reltol=1e-4
* ramp length for the control section
Vramp ramp 0 {tramp}

.control
save v(vin) v(vcl) v(vsel) v(xmonitor.vm) v(ramp)
tran 20n 1.4m 0 0.5u

* final levels, then the time from the ramp's end to 95% of each
let ramp_end = 10u + v(ramp)[0]
meas tran vcl_final avg v(vcl) from=1.38m to=1.4m
meas tran vm_final avg v(xmonitor.vm) from=1.38m to=1.4m
meas tran vsel_final avg v(vsel) from=1.38m to=1.4m
let vcl95 = 0.95 * vcl_final
let vm95 = 0.95 * vm_final
let vsel95 = 0.95 * vsel_final
meas tran tcl when v(vcl)=vcl95 rise=1
meas tran tm when v(xmonitor.vm)=vm95 rise=1
meas tran tsel when v(vsel)=vsel95 rise=1
* count a rail that got there during the ramp as 0, not as a lead
let dcl = tcl - ramp_end
let dm = tm - ramp_end
let dsel = tsel - ramp_end
let vcl_start_us = 0.5e6 * (dcl + abs(dcl))
let vm_start_us = 0.5e6 * (dm + abs(dm))
let vsel_start_us = 0.5e6 * (dsel + abs(dsel))
echo "vcl_start_us = $&vcl_start_us"
echo "monitor_rail_start_us = $&vm_start_us"
echo "vsel_start_us = $&vsel_start_us"
echo "vcl_v = $&vcl_final"
echo "monitor_rail_v = $&vm_final"
.endc
.end
