* Output with the bias current missing, no load
.param iload=0 vrange=1.2 esr=0.01
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 {vdd}
Rbias ibias 0 100meg
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

.option method=gear reltol=1e-4
.control
save v(vout) v(xboard.xdut.hold_b)
tran 1u 1m
meas tran vout_nobias_v max v(vout) from=0.5m to=1m
meas tran hold_b_v min v(xboard.xdut.hold_b) from=0.5m to=1m
.endc
.end
