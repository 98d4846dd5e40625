* Return from the second DC solutions of the 1.8 V range
.param iload=0.02 esr=0.01 vrange=1.8 vstart=1.855
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc {vdd}
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* hold VOUT at the other solution's level, then let go at 60 us
* The bench drives VOUT through 1 Ohm, so every node of the regulator settles around that state first.
* Its conductance falls to zero over 1 us, because an abrupt switch stalled the timestep at the fast corner.
Vforce force 0 {vstart}
Vrelease gctl 0 PWL(0 1 60u 1 61u 0)
Bforce force vout I = (v(force) - v(vout)) * v(gctl)

.options method=gear abstol=1e-10
.nodeset v(vout)={vstart} v(xboard.xdut.vfb)={0.6 * vstart / vrange} v(xboard.xdut.vcl)={vdd-0.1}
.nodeset v(xboard.xdut.vsel)={vdd-0.1} v(xboard.xdut.xselfilter.vf1)={vdd-0.1}
.nodeset v(xboard.xdut.xcore.tsw)=0

.control
save v(vout) v(vtarget)
tran 20n 400u 0 100n
meas tran vout_held_v avg v(vout) from=50u to=60u
meas tran vout_end_v avg v(vout) from=380u to=400u
let error = 100 * (vout_end_v / v(vtarget)[0] - 1)
echo "vout_return_err_pct = $&error"
.endc
.end
