* Load step from 0.1 mA in 1 us
.param iload=0.02 esr=0.01 vrange=1.8
.param ilow=0.1m tstep=100u tramp=1u
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc {vdd}
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 PWL(0 {ilow} {tstep} {ilow} {tstep + tramp} {iload})
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* Gear with a tighter current tolerance, because reltol=1e-4 stalls at the ramp corner.
.options method=gear abstol=1e-10
* start near regulation
.include $ROOT/benches/lib/near_regulation.sp

.control
save v(vout) v(vtarget)

* Start from gmin stepping, because with the extracted divider Newton's first step at typical and
* 200 mOhm failed, and its transient fallback then stopped with an error that voids the run.
* The step comes at 100 us, so that an output started off its level has settled first.
option noopiter
op
if abs(v(vout) / v(vtarget) - 1) gt 0.02
  echo "load_step: operating point missed regulation before the transient"
end
tran 5n 160u 0 20n
meas tran vpre avg v(vout) from=95u to=100u
meas tran vmin min v(vout) from=100u to=160u
* A second operating point sits 3% high, so the check is 2%.
let regulated = abs(vpre / v(vtarget)[0] - 1) lt 0.02
let tend = time[length(time) - 1]
if tend < 159.9u
  echo "load_step: transient stopped at $&tend s"
  let regulated = 0
end
if regulated
  let undershoot = 1000 * (vpre - vmin)
  echo "undershoot_mv = $&undershoot"
  wrdata load_step.txt v(vout)
else
  echo "load_step: output not regulated before the step"
end
.endc
.end
