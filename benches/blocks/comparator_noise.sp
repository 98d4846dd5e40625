* Comparator input noise

.param vcl = {min(vdd - 0.15, 3.0)}
.param vcm = 1.8

* supplies
Vcl vclsrc 0 {vcl}
Rcl vclsrc vcl 10
Vlogic vlogic 0 {vlogic}

* clock: one pulse for the transient, held high in the noise analysis
Vclk clksrc 0 dc {vcl} pulse(0 {vcl} 1u 5n 5n 1u 4u 1)
Rclk clksrc clk 2k

* inputs: INP from the output capacitor, INN through the target's source resistance
Vcm cm 0 dc {vcm}
Vd inp_src cm dc 0 ac 1
Rinp inp_src inp 10m
Cout inp 0 1u
Rinn cm inn 1k

* device under test
X1 vcl vlogic 0 inp inn clk out comparator
Cload out 0 20f

* Hold the pair's drains at VCL in the noise analysis only, where the latch is still off and the
* pair's current noise integrates on them, and sense the differential drain current.
Vdp_hold dph 0 {vcl}
Rdp_hold dph x1.dp 1e12
Vdn_hold dnh 0 {vcl}
Rdn_hold dnh x1.dn 1e12
Hsense_p sense_p 0 Vdp_hold 1
Hsense sense sense_p Vdn_hold -1

.options method=gear reltol=1e-4
.control

* integration time, from the clock edge until the latch pulls XP and XN 50 mV off VCL
tran 0.2n 1.9u
let vclk_half = v(vcl)[0] / 2
let vlatch = v(vcl)[0] - 0.05
meas tran tclk when v(clk)=vclk_half rise=1
meas tran tlatch when v(x1.xn)=vlatch fall=1 from=1u
let tint_ns = (tlatch - tclk) * 1e9
let fnoise = 1 / (2 * (tlatch - tclk))
echo "comparator_noise: integration time $&tint_ns ns, noise bandwidth $&fnoise Hz"
set tint = "$&tint_ns"
set fnoise = "$&fnoise"

* input stage noise at the start of integration
alter Rdp_hold = 1m
alter Rdn_hold = 1m
alter @Rinn[noisy] = 0
alter @Rinp[noisy] = 0
op
print v(x1.dp) v(x1.dn) v(x1.xp) v(x1.xn) v(x1.tail)
noise v(sense) Vd dec 20 10 1g
setplot previous
wrdata comparator_noise.txt inoise_spectrum onoise_spectrum
let density_1k = inoise_spectrum[40] * 1e9
let density_1m = inoise_spectrum[100] * 1e9
let gain_dc = onoise_spectrum[0] / inoise_spectrum[0]
set density_1k = "$&density_1k"
set density_1m = "$&density_1m"
set gain_dc = "$&gain_dc"

* Refer the integrated output noise to the input through the DC gain, because the input filter
* cuts the signal above 2 MHz while the trim's input is static.
noise v(sense) Vd dec 20 10 $fnoise
let rms_uv = onoise_total / $gain_dc * 1e6
echo "tint_ns = $tint"
echo "cmp_density_1k_nv = $density_1k"
echo "cmp_density_1m_nv = $density_1m"
echo "cmp_noise_rms_uv = $&rms_uv"
.endc
.end
