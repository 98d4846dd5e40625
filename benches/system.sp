* Whole regulator: power-up, 1.2 to 1.8 V step at 20 mA, SAR trim
.param esr=0.01
.param tclk=20u
.param vref_shift = {vdd < 2.85 ? -0.03 : 0.03}
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

* input first, with reference and bias
Vsup vsup 0 PWL(0 0 20u {vdd})
Vref vref 0 PWL(0 0 20u {0.6 * (1 + vref_shift)})
Ibias 0 ibias PWL(0 0 20u 5u)

* logic rail after the input
Vlogic vlogic 0 PWL(0 0 30u 0 40u {vlogic})
Vtarget vtarget 0 1.8

* load on at 60 us, range step at 100 us
Iload vout 0 PWL(0 0 60u 0 61u 20m)
Vsel sel 0 PWL(0 0 100u 0 100.01u {vlogic})

* clock: eight periods from 190 us, then stopped
Vclk clk 0 PWL(0 0 190u 0
+ 190.005u {vlogic} 200u {vlogic} 200.005u 0 210u 0 210.005u {vlogic} 220u {vlogic} 220.005u 0
+ 230u 0 230.005u {vlogic} 240u {vlogic} 240.005u 0 250u 0 250.005u {vlogic} 260u {vlogic} 260.005u 0
+ 270u 0 270.005u {vlogic} 280u {vlogic} 280.005u 0 290u 0 290.005u {vlogic} 300u {vlogic} 300.005u 0
+ 310u 0 310.005u {vlogic} 320u {vlogic} 320.005u 0 330u 0 330.005u {vlogic} 340u {vlogic} 340.005u 0)
Vrst rst_n 0 PWL(0 0 50u 0 50.01u {vlogic})
Vstart start 0 PWL(0 0 195u 0 195.01u {vlogic} 235u {vlogic} 235.01u 0)

* synthesised SAR in Icarus on the kit's cell models: din = {clk, rst_n, start, cmp}, dout = {done, trim}
Abridge_in [clk rst_n start cmp_out] [clk_d rst_n_d start_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5 * vlogic} in_high={0.5 * vlogic} rise_delay=100p fall_delay=100p
Asar [clk_d rst_n_d start_d cmp_d] [done_d t4_d t3_d t2_d t1_d t0_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim_gates.vvp"]
Abridge_out [done_d t4_d t3_d t2_d t1_d t0_d] [done t4_raw t3_raw t2_raw t1_raw t0_raw] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* Drive each output through the kit's sg13g2_inv_1, which is the output stage of the SAR's flip-flops,
* so that the level shifters see a standard cell's driver. The sources stand for the stage before it.
Bn4 n4 0 V = (1 - v(t4_raw)) * v(vlogic)
Bn3 n3 0 V = (1 - v(t3_raw)) * v(vlogic)
Bn2 n2 0 V = (1 - v(t2_raw)) * v(vlogic)
Bn1 n1 0 V = (1 - v(t1_raw)) * v(vlogic)
Bn0 n0 0 V = (1 - v(t0_raw)) * v(vlogic)
Xdrive4 t4 n4 vlogic 0 sg13g2_inv_1
Xdrive3 t3 n3 vlogic 0 sg13g2_inv_1
Xdrive2 t2 n2 vlogic 0 sg13g2_inv_1
Xdrive1 t1 n1 vlogic 0 sg13g2_inv_1
Xdrive0 t0 n0 vlogic 0 sg13g2_inv_1
Ccmp cmp_out 0 20f

Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* Gear with a tighter current tolerance, because reltol=1e-4 alone stalls at the load edge.
.option method=gear reltol=1e-4 abstol=1e-10
.control
save v(vout) v(done) v(vlogic) v(t4) v(t3) v(t2) v(t1) v(t0) v(clk)
* 20 ns steps at most: the latches power up in a few nanoseconds, and longer steps stall in them
tran 0.1u 400u 0 20n
wrdata system.txt v(vout) v(done) v(vlogic) v(t4) v(t3) v(t2) v(t1) v(t0) v(clk)
.endc
.end
