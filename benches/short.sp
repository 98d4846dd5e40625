* Output short through 0.2 Ohm from 10 mA
.param iload=0.01 esr=0.01 vrange=1.8
.param rshort=0.2
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

* input and bias ramped from zero
* The bench powers up instead of starting near regulation, because on the extracted core Newton's
* search near regulation fails at one corner or another as the layout changes.
Vsup vsup 0 PWL(0 0 10u 0 60u {vdd})
Vbias bias_supply 0 3.0
Ibias bias_supply ibias PWL(0 0 10u 0 60u 5u)
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* short at 250 us, closed in 10 ns by the bench's switch
Vshort sctl 0 PWL(0 0 250u 0 250.01u 1)
Sshort vout nshort sctl 0 shortsw
Rshort nshort 0 {rshort}
.model shortsw sw vt=0.5 vh=0.1 ron=1m roff=1e12

.options method=gear abstol=1e-10

.control
save v(vout) v(vtarget) i(vsup)
* 20 ns steps at most: the latches power up in a few nanoseconds, and longer steps stall in them
tran 10n 450u 0 20n
let iin = -1000 * i(vsup)
meas tran vpre avg v(vout) from=240u to=250u
meas tran ipre_ma avg iin from=240u to=250u
meas tran ipeak_10us_ma max iin from=260u to=450u
meas tran isteady_ma avg iin from=430u to=450u
meas tran vout_short_v avg v(vout) from=430u to=450u

* measure only a short from regulation
* A second operating point sits 3% high, so the check is 2%.
let tend = time[length(time) - 1]
if tend < 449.9u
  echo "short: transient stopped at $&tend s"
  quit 1
end
if abs(vpre / v(vtarget)[0] - 1) gt 0.02
  echo "short: output not regulated before the short"
  quit 1
end
.endc
.end
