* Quiescent current, no load, comparator stopped
.param iload=0 vrange=1.8 esr=0.01
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias 5u
Iload vout 0 {iload}

* bleed ramped off, so the output reaches its no-load level from below
* With no load an output left high by the start comes down through the divider alone, about 1 mV in
* 200 us, and a start 0.5% high still read as regulated with the follower off (60.9 uA at typical).
Ibleed vout 0 pwl(0 1m 100u 1m 700u 0)
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* Start at regulation, because with no load the output leaves a high start only through the
* divider and the sink, and the follower stays off meanwhile.
.include $ROOT/benches/lib/near_regulation.sp

* hold the output and the comparator's latch for the first point
* Held (.ic without uic, freed after the first point), the start no longer hangs on Newton's search:
* with node sets alone the ss_passives_bcs crossing fell to a transient solution at 1.66 V and
* overshot to 1.4% high. The latch is held decided, because at the slow_cold_high crossing its
* outputs otherwise stayed balanced at 1.33 V for the whole run and drew 144 uA from VCL. E, G, VFB
* and VCL are left free, because each of them held left some corner without a first point or with
* the pass device started fully on.
.ic v(vout)={vrange} v(xboard.xdut.xcompare.q)=0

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
