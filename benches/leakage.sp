* Output error with no load, pass-array leakage
.param iload=0 vrange=1.8 esr=0.01
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

.option method=gear reltol=1e-4
.control
save v(vout) v(vtarget)
tran 1u 1m
meas tran vout_settled avg v(vout) from=0.8m to=1m
meas tran vout_drift pp v(vout) from=0.8m to=1m
let error = 100 * (vout_settled - v(vtarget)[0]) / v(vtarget)[0]
echo "vout_err_pct = $&error"
.endc
.end
