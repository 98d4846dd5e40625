* Comparator decisions, delay and charge

.param vcl = {min(vdd - 0.15, 3.0)}
.param tper = 2u
.param over = 2m

* supplies
Vcl vclsrc 0 {vcl}
Rcl vclsrc vcl 10
Vlogic vlogic 0 {vlogic}

* clock from a level-shifter-like source
Vclk clksrc 0 pulse(0 {vcl} {0.5*tper} 5n 5n {0.5*tper} {tper} 5)
Rclk clksrc clk 2k

* inputs: common mode and differential steps, changed while the clock is low
Vcm cm 0 pwl(0 1.2 {3*tper+0.1u} 1.2 {3*tper+0.2u} 1.8)
Vd inp_src cm pwl(0 {-over} {tper+0.1u} {-over} {tper+0.2u} {over} {2*tper+0.1u} {over} {2*tper+0.2u} {-over}
+ {3*tper+0.1u} {-over} {3*tper+0.2u} {over} {4*tper+0.1u} {over} {4*tper+0.2u} {-over})
Rinp inp_src inp 10m
Cout inp 0 1u
Rinn cm inn 1k

* device under test
X1 vcl vlogic 0 inp inn clk out comparator
Cload out 0 20f ; standard-cell input and wire

.options method=gear reltol=1e-4
.control
tran 2n 20u
let half = v(vlogic)[0]/2
let clkhalf = v(vcl)[0]/2

* decisions, one per cycle, read just before the next precharge
meas tran d12p find v(out) at=3.95u
meas tran d12n find v(out) at=5.95u
meas tran d18p find v(out) at=7.95u
meas tran d18n find v(out) at=9.95u
let dec_p12 = d12p gt half
let dec_n12 = d12n gt half
let dec_p18 = d18p gt half
let dec_n18 = d18n gt half
let decisions_ok = dec_p12 * (1 - dec_n12) * dec_p18 * (1 - dec_n18)
print dec_p12 dec_n12 dec_p18 dec_n18 decisions_ok

* delay from clock edge to output, both output edges, both common modes
meas tran tclk1 when v(clk)=$&clkhalf rise=2
meas tran tclk2 when v(clk)=$&clkhalf rise=3
meas tran tclk3 when v(clk)=$&clkhalf rise=4
meas tran tclk4 when v(clk)=$&clkhalf rise=5
meas tran tout1 when v(out)=$&half cross=LAST from=2.5u to=3.5u
meas tran tout2 when v(out)=$&half cross=LAST from=4.5u to=5.5u
meas tran tout3 when v(out)=$&half cross=LAST from=6.5u to=7.5u
meas tran tout4 when v(out)=$&half cross=LAST from=8.5u to=9.5u
let delay_rise12_ns = (tout1 - tclk1)*1e9
let delay_fall12_ns = (tout2 - tclk2)*1e9
let delay_rise18_ns = (tout3 - tclk3)*1e9
let delay_fall18_ns = (tout4 - tclk4)*1e9
print delay_rise12_ns delay_fall12_ns delay_rise18_ns delay_fall18_ns

* supply charge per decision, four cycles
meas tran qvcl integ i(vcl) from=2u to=10u
meas tran qvlogic integ i(vlogic) from=2u to=10u
let charge_pc = -qvcl/4*1e12
let charge_vlogic_fc = -qvlogic/4*1e15
print charge_pc charge_vlogic_fc

* idle current with the clock low
meas tran ivcl_idle avg i(vcl) from=15u to=20u
meas tran ivlogic_idle avg i(vlogic) from=15u to=20u
let idle_vcl_na = -ivcl_idle*1e9
let idle_vlogic_na = -ivlogic_idle*1e9
print idle_vcl_na idle_vlogic_na
.endc
.end
