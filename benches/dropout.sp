* Dropout at 20 mA, output 2% low
.param iload=0.02 esr=0.01 vrange=1.8
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc 3.0
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* Newton's first full step at 3.0 V failed at slow and -40 C, so the operating point starts
* from gmin stepping.
.nodeset v(vout)={vrange} v(xboard.xdut.e)={3.0-1.6} v(xboard.xdut.xcore.g)={3.0-0.85}
.nodeset v(xboard.xdut.vfb)=0.6 v(xboard.xdut.vcl)=2.73

* Hold the limiter's integrator at rest, because with the extracted divider gmin stepping at slow
* and -40 C ended with the output out of regulation.
.nodeset v(xboard.xdut.xcore.tsw)=0
.option noopiter

.control
dc Vsup 3.0 1.5 -0.005
let vregulated = v(vout)[0]
let vlow = 0.98 * vregulated
meas dc vin_low find v(xboard.vin) when v(vout)=$&vlow fall=1
if abs(vregulated / v(vtarget)[0] - 1) < 0.02
  let dropout = 1000 * (vin_low - vlow)
  echo "dropout_mv = $&dropout"
else
  echo "dropout: output not regulated at 3.0 V"
end
.endc
.end
