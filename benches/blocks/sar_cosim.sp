* SAR trim against the comparator through d_cosim

.param vcl = {min(vdd - 0.15, 3.0)}
.param vtarget = 1.8
.param vnominal = {0.97*vtarget}
.param tper = 20u

* supplies
Vcl vclsrc 0 {vcl}
Rcl vclsrc vcl 10
Vlogic vlogic 0 {vlogic}

* clock at both levels, reset and start
Vclk clk 0 pulse(0 {vlogic} {0.5*tper} 5n 5n {0.5*tper} {tper})
Vclkhv clkhv_src 0 pulse(0 {vcl} {0.5*tper} 5n 5n {0.5*tper} {tper})
Rclkhv clkhv_src clkhv 2k
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vlogic})
Vstart start 0 pwl(0 0 25u 0 25.01u {vlogic} 45u {vlogic} 45.01u 0)

* logic inputs to the event domain
abridge_in [clk rst_n start cmp_out] [clk_d rst_n_d start_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=100p fall_delay=100p

* SAR in Icarus, vectors MSB first: din = {clk, rst_n, start, cmp}, dout = {done, trim}
asar [clk_d rst_n_d start_d cmp_d] [done_d t4_d t3_d t2_d t1_d t0_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]

* event outputs to VLOGIC levels
abridge_out [done_d t4_d t3_d t2_d t1_d t0_d] [done t4 t3 t2 t1 t0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=1n t_fall=1n
Cdone done 0 10f
Ct4 t4 0 10f
Ct3 t3 0 10f
Ct2 t2 0 10f
Ct1 t1 0 10f
Ct0 t0 0 10f

* output stand-in: 5 % span over the code, 1 us settling
Bdac vdac 0 V = {vnominal}*(1 + (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0) - 16*{vlogic})/(320*{vlogic}))
Rdac vdac vout 1
Cdac vout 0 1u
Rtarget target_src vtarget_pin 1k
Vtarget target_src 0 {vtarget}

* comparator under test
X1 vcl vlogic 0 vout vtarget_pin clkhv cmp_out comparator
Cload cmp_out 0 20f ; standard-cell input and wire

.options method=gear reltol=1e-4
.control
tran 10n 170u
let half = v(vlogic)[0]/2
let last = length(v(done)) - 1
let done_level = v(done)[last] gt half
let trim_code = 16*(v(t4)[last] gt half) + 8*(v(t3)[last] gt half) + 4*(v(t2)[last] gt half) + 2*(v(t1)[last] gt half) + (v(t0)[last] gt half)

* expected code: the highest whose stand-in output stays at or below the target
let expected_code = floor(16 + 320*(v(vtarget_pin)[last]/(0.97*v(vtarget_pin)[last]) - 1))
let code_error = trim_code - expected_code
print done_level trim_code expected_code code_error
.endc
.end
