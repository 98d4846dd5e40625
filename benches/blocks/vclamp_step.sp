* Small load step on the clamped rail
.param istep=20n

* supply ramp through the input filter resistance, no IBIAS
* The rail is powered up rather than started from an operating point, because at the operating
* point the shifters' and the comparator's latches sit balanced and draw crowbar current.
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vin 0.05
Xdut vin 0 vcl 0 0 vclamp

* select filter and shifters, the clock shifter and a stopped comparator as the rail's load
Vlogic vlogic 0 {vlogic}
Xfilter vcl 0 vsel select_filter
Xls0 vsel vlogic 0 vlogic o0 ob0 0 0 level_shifter
Xls1 vsel vlogic 0 0 o1 ob1 0 0 level_shifter
Xls2 vsel vlogic 0 vlogic o2 ob2 0 0 level_shifter
Xls3 vsel vlogic 0 0 o3 ob3 0 0 level_shifter
Xls4 vsel vlogic 0 vlogic o4 ob4 0 0 level_shifter
Xls5 vsel vlogic 0 0 o5 ob5 0 0 level_shifter
Xlsclk vcl vlogic 0 0 clkh clkhb 0 0 level_shifter
Vinp inp 0 1.8
Vinn inn 0 1.8
Xcompare vcl vlogic 0 inp inn clkh cmp_out comparator

* load step at 400 us with 10 ns edges
* The loop is least damped idle, where the pass device carries only the stack's own current, so
* the step is kept to a few percent of that current and no steady load is added.
Istep vcl 0 pulse(0 {istep} 400u 10n 10n 1 2)

.options method=gear reltol=1e-4
.control
set wr_singlescale
save v(vcl) v(xdut.pg) i(vsup)
tran 20n 600u 0 50n uic

* idle level before the step
meas tran vcl_idle avg v(vcl) from=350u to=400u > /dev/null
meas tran pg_idle avg v(xdut.pg) from=350u to=400u > /dev/null
meas tran iin avg i(vsup) from=350u to=400u > /dev/null
let iin_ua = -iin * 1e6
echo "vcl_v = $&vcl_idle"
echo "pg_v = $&pg_idle"
echo "clamp_ua = $&iin_ua"
wrdata vclamp_step.txt v(vcl)
.endc
.end
