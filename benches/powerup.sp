* Power-up in either supply order, 1.2 V range at code 16
.param iload=0 esr=0.01 vlogic_first=0
.param t_vin = {vlogic_first > 0.5 ? 150u : 10u}
.param t_logic = {vlogic_first > 0.5 ? 10u : 150u}
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

* input, reference and bias rise together
Vsup vsup 0 PWL(0 0 {t_vin} 0 {t_vin + 50u} {vdd})
Vref vref 0 PWL(0 0 {t_vin} 0 {t_vin + 50u} 0.6)
Ibias 0 ibias PWL(0 0 {t_vin} 0 {t_vin + 50u} 5u)

* logic rail with the reset code
Vlogic vlogic 0 PWL(0 0 {t_logic} 0 {t_logic + 20u} {vlogic})
Vt4 t4 0 PWL(0 0 {t_logic} 0 {t_logic + 20u} {vlogic})
Vlow low 0 0
Vtarget vtarget 0 1.2
Iload vout 0 {iload}
Xboard vsup vout 0 vlogic vref ibias vtarget low low low low low t4 low cmp_out board esr={esr}

.option method=gear reltol=1e-4
.control
save v(vout) v(vsup) v(vlogic)
* 20 ns steps at most: the latches power up in a few nanoseconds, and longer steps stall in them
tran 0.2u 500u 0 20n
meas tran vout_peak_v max v(vout) from=0 to=500u
meas tran vout_end_v find v(vout) at=500u
.endc
.end
