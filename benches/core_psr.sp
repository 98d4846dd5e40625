* Supply rejection of the drawn core in the whole regulator
.param iload=0.02 esr=0.01 vrange=1.8
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/divider.sp
.include $ROOT/circuits/level_shifter.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/vclamp.sp
.include $ROOT/circuits/supply_monitor.sp
.include $ROOT/circuits/output_sink.sp
.include $ROOT/circuits/select_filter.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc {vdd} ac 1
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* start near regulation
.include $ROOT/benches/lib/near_regulation.sp
.include $ROOT/benches/lib/regulated_op.sp

.control
option keepopinfo
set ac_sweep = ( dec 40 10 100meg )
set ac_run = core_psr
.include $ROOT/benches/lib/checked_ac.sp
let h = v(vout) / v(xboard.vin)
wrdata psr.txt h
.endc
.end
