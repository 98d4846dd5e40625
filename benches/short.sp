* Output short through 0.2 Ohm from 10 mA
.param iload=0.01 esr=0.01 vrange=1.8
.param rshort=0.2
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc {vdd}
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* short at 40 us, closed in 10 ns by the bench's switch
Vshort sctl 0 PWL(0 0 40u 0 40.01u 1)
Sshort vout nshort sctl 0 shortsw
Rshort nshort 0 {rshort}
.model shortsw sw vt=0.5 vh=0.1 ron=1m roff=1e12

.options method=gear abstol=1e-10
.nodeset v(vout)={vrange} v(xboard.xdut.e)={vdd-1.6} v(xboard.xdut.xcore.g)={vdd-0.85}
.nodeset v(xboard.xdut.vfb)=0.6 v(xboard.xdut.vcl)={vdd-0.1}
.nodeset v(xboard.xdut.vsel)={vdd-0.1} v(xboard.xdut.xselfilter.vf1)={vdd-0.1}

* Start the limiter's integrator at rest, because a transient operating point
* charges the output at the limit and can still be settling when the short closes.
.nodeset v(xboard.xdut.xcore.tsw)=0

.control
save v(vout) i(vsup)
tran 10n 240u 0 50n
let iin = -1000 * i(vsup)
meas tran ipre_ma avg iin from=30u to=40u
meas tran ipeak_10us_ma max iin from=50u to=240u
meas tran isteady_ma avg iin from=220u to=240u
meas tran vout_short_v avg v(vout) from=220u to=240u
.endc
.end
