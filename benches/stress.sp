* Gate stress over power-up in either order and a run at the highest input
.param iload=0 esr=0.01 vin_first=1
.param t_vin = {vin_first > 0.5 ? 10u : 40u}
.param t_bias = {vin_first > 0.5 ? 90u : 10u}
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

* input alone for 30 us at full level, or bias, reference and logic rail alone
* The input ramps over 50 us, because 30 us stalled in the level shifters at fast, -40 C, bias first.
Vsup vsup 0 PWL(0 0 {t_vin} 0 {t_vin + 50u} {vdd})
Ibias 0 ibias PWL(0 0 {t_bias} 0 {t_bias + 10u} 5u)
Vref vref 0 PWL(0 0 {t_bias} 0 {t_bias + 10u} 0.6)
Vlogic vlogic 0 PWL(0 0 {t_bias} 0 {t_bias + 10u} {vlogic})
Vtarget vtarget 0 1.2

* constant-current load that eases off below 0.5 V, stepped to the other end of the range
Bload vout 0 I = {iload} * min(1, max(0, v(vout) / 0.5))
Istep vout 0 PWL(0 0 140u 0 141u {0.02 - iload} 260u {0.02 - iload} 261u 0)

* 1.8 V range, code 31, code 0, code 16, back to 1.2 V
Vsel sel 0 PWL(0 0 160u 0 160.01u {vlogic} 240u {vlogic} 240.01u 0)
Vt4 t4 0 PWL(0 0 {t_bias} 0 {t_bias + 10u} {vlogic} 200u {vlogic} 200.01u 0 220u 0 220.01u {vlogic})
Vt0 t0 0 PWL(0 0 180u 0 180.01u {vlogic} 200u {vlogic} 200.01u 0)
Vt1 t1 0 PWL(0 0 180u 0 180.01u {vlogic} 200u {vlogic} 200.01u 0)
Vt2 t2 0 PWL(0 0 180u 0 180.01u {vlogic} 200u {vlogic} 200.01u 0)
Vt3 t3 0 PWL(0 0 180u 0 180.01u {vlogic} 200u {vlogic} 200.01u 0)

* comparator clock, two periods
Vclk clk 0 PWL(0 0 270u 0 270.02u {vlogic} 275u {vlogic} 275.02u 0
+ 280u 0 280.02u {vlogic} 285u {vlogic} 285.02u 0)
Ccmp cmp_out 0 20f

Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* Tighten the truncation-error step control (trtol 1, default 7), because with the default the
* step ran at its 20 ns limit into a latch's regeneration and Newton never recovered (fast, -40 C,
* at the select shifters' resolution near 1.7 V in and at a clock's falling edge).
.option method=gear reltol=1e-4 trtol=1
.control
* save every node at a MOS terminal, from the expanded netlist
listing e > listing.txt
shell python3 $ROOT/benches/stress_saves.py listing.txt stress_saves.txt
source stress_saves.txt
save $stress_nodes

* Start from zero with no operating point, because the whole regulator's operating point at 3.6 V
* converged only through the transient fallback. The 20 ns step limit keeps the latches from stalling.
tran 0.2u 300u 0 20n uic
set filetype=binary
write stress.raw
.endc
.end
