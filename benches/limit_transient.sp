* Current limit after a step onto a short or an overload
.param iload=0.01 esr=0.01 vrange=1.8
.param rstep=0.2 tend=450u
.csparam tend={tend}
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

* input and bias ramped from zero, as in the short bench
Vsup vsup 0 PWL(0 0 10u 0 60u {vdd})
Vbias bias_supply 0 3.0
Ibias bias_supply ibias PWL(0 0 10u 0 60u 5u)
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* step load at 250 us, its conductance ramped over 10 ns
* An ideal switch drops VOUT within picoseconds, and the pass device's capacitance then draws a
* spike of several amperes from VIN that no board can deliver, so the load closes at a set rate.
Vstep sctl 0 PWL(0 0 250u 0 250.01u 1)
Bstep vout 0 I = v(vout) * v(sctl) / {rstep}

.options method=gear abstol=1e-10

.control
save v(vout) v(vtarget) i(vsup)
tran 10n $&tend 0 20n
let tstop = time[length(time) - 1]
if tstop < $&tend - 0.1u
  echo "limit_transient: transient stopped at $&tstop s"
  quit 1
end

* regulated before the step
meas tran vpre avg v(vout) from=240u to=250u
if abs(vpre / v(vtarget)[0] - 1) gt 0.02
  echo "limit_transient: output not regulated before the step"
  quit 1
end

* input current in mA, and its final level over the last 20 us
let iin = -1000 * i(vsup)
let tlate = $&tend - 20u
meas tran ipre_ma avg iin from=240u to=250u
meas tran ipeak_ma max iin from=250u to=$&tend
meas tran ifinal_ma avg iin from=$&tlate to=$&tend
meas tran vout_final_v avg v(vout) from=$&tlate to=$&tend

* time above 100 mA, summed over every excursion
let above = iin gt 100
meas tran above_100ma_s integ above from=250u to=$&tend
let above_100ma_us = 1e6 * above_100ma_s
echo "above_100ma_us = $&above_100ma_us"

* input charge of the first 10 us
meas tran charge_10us_c integ i(vsup) from=250u to=260u
let charge_10us_uc = -1e6 * charge_10us_c
echo "charge_10us_uc = $&charge_10us_uc"

* Take the settling time as the last moment that the input current lies more than 5% from its
* final level, so that a limiter which rings or creeps back counts until it stays put.
let outside = abs(iin - ifinal_ma) gt 0.05 * ifinal_ma
let late_outside = outside * (time - 250u)
meas tran settle_s max late_outside from=250u to=$&tend
if settle_s gt $&tlate - 250u
  echo "limit_transient: input current still moving at the end of the run"
  quit 1
end
let settle_us = 1e6 * settle_s
echo "settle_us = $&settle_us"
.endc
.end
