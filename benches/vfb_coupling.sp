* Supply coupling into the feedback node
.param iload=0.02 esr=0.01 vrange=1.8
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc {vdd} ac 1
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Iprobe 0 vout dc 0 ac 0
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* start near regulation
.include $ROOT/benches/lib/near_regulation.sp
.include $ROOT/benches/lib/regulated_op.sp

.control
save v(vout) v(xboard.vin) v(xboard.xdut.vfb) v(vtarget) v(xboard.xdut.vcl) v(xboard.xdut.vsel)
echo "vfb_coupling: VCL $&v(xboard.xdut.vcl) V, VSEL $&v(xboard.xdut.vsel) V"
option keepopinfo
set ac_sweep = ( lin 1 1meg 1meg )

* ripple on the supply
echo "vfb_coupling: ripple on the supply"
set ac_run = supply
.include $ROOT/benches/lib/checked_ac.sp
let vfb1 = v(xboard.xdut.vfb)
let vout1 = v(vout)
let vin1 = v(xboard.vin)
set supply_run = $curplot

* current into VOUT, supply quiet
echo "vfb_coupling: current into the output, supply quiet"
alter vsup acmag = 0
alter iprobe acmag = 1m
set ac_run = output
.include $ROOT/benches/lib/checked_ac.sp
let vfb2 = v(xboard.xdut.vfb)
let vout2 = v(vout)
let vin2 = v(xboard.vin)

* remove the path through VOUT
* VFB is linear in VIN and VOUT on this operating point, so the two runs give VFB against VIN with VOUT held still. A divider ratio taken from the operating point would leave the string's own phase shift at 1 MHz in the figure, an error as large as the budget.
let coupling = ({$supply_run}.vfb1 * vout2 - vfb2 * {$supply_run}.vout1) / ({$supply_run}.vin1 * vout2 - vin2 * {$supply_run}.vout1)
let vfb_coupling_db = db(coupling)
let vfb_total_db = db({$supply_run}.vfb1 / {$supply_run}.vin1)
print vfb_total_db
print vfb_coupling_db
.endc
.end
