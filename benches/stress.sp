* Gate voltages at the highest input
.param iload=0.02 vrange=1.8 esr=0.01
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/circuits/ldo_core.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

.option method=gear reltol=1e-4
.control
save v(vout)
tran 1u 300u
show all : vgs vds > devices.txt
.endc
.end
