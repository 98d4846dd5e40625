* Quiescent current, no load, comparator stopped
.param iload=0 vrange=1.8 esr=0.01
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* Start at regulation, because with no load the output leaves a high start only through the
* divider and the sink, and the follower stays off meanwhile.
.include $ROOT/benches/lib/near_regulation.sp
.include $ROOT/benches/lib/no_load_start.sp

.option method=gear reltol=1e-4
.control
save v(vout) v(vtarget) i(vsup) i(vbias)
* The output still creeps up after the bleed is off (0.3 mV from 1.1 to 1.2 ms at fast, which is
* 3 uA into the 1 uF capacitor), so that charging current is taken off the supply current.
tran 0.5u 1.2m
meas tran supply avg i(vsup) from=1.1m to=1.2m
meas tran bias avg i(vbias) from=1.1m to=1.2m
meas tran vout_start find v(vout) at=1.1m
meas tran vout_end find v(vout) at=1.2m

* average only a regulated, settled output
let start_err = 100 * (vout_start / v(vtarget)[0] - 1)
let end_err = 100 * (vout_end / v(vtarget)[0] - 1)
echo "iq: output error $&start_err % at 1.1 ms, $&end_err % at 1.2 ms"
if abs(start_err) gt 1 or abs(end_err) gt 1
  echo "iq: output not regulated while the current is averaged"
  quit 1
end
let creep = 1e-6 * (vout_end - vout_start) / 100e-6
let iq = -(supply + bias + creep) * 1e6
let creep_ua = creep * 1e6
echo "iq: $&creep_ua uA into the output capacitor"
echo "iq_ua = $&iq"
.endc
.end
