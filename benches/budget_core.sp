* Small-signal budgets of the core
.param iload=0.02 esr=0.01 vrange=1.8
.param vselect={min(vdd - 0.15, 3.0)} range_high={vrange > 1.5 ? 1 : 0}
.param lbreak=1e12 cbreak=1e6
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/follower.sp
.include $ROOT/circuits/pass_array.sp
.include $ROOT/circuits/iloop_gi.sp

* supplies and references
Vsup vsrc 0 {vdd}
Rsup vsrc vin 50m
Vclean vclean 0 3.0
Ibias vclean ibias 5u
Rbias_source ibias vclean 20meg
Vr vr0 0 0.6
Rr vr0 vref 10k
Vhold hold 0 0
Vrange range 0 {vrange}

* core built from its leaf blocks, with meters on the pass drain and the G_I outputs
XB vin 0 ibias vbn vbnc vbp vbpc bias
XOTA vin 0 inp vref e vbn vbp vbpc tail tsw fe fd ota
XFOL vin 0 e g hold vbp follower
XPASS vin g pass_drain sense pass_array
Vmeter_pass pass_drain vout 0
XGI vin 0 vout sense hp gin gref sense vout inje injd tail tsw vbn vbp iloop_gi
Vmeter_inje inje fe 0
Vmeter_injd injd fd 0
CWE e 0 10f
CWG g 0 0.5p
CWS sense 0 50f

* divider at code 16 with its selects at the level shifters' rail, and the output sink
Vs18 s18 0 {vselect * range_high}
Vs18b s18b 0 {vselect * (1 - range_high)}
Vlow tlow 0 0
Vhigh thigh 0 {vselect}
Xdivider vout 0 vfb s18 s18b tlow thigh tlow thigh tlow thigh tlow thigh thigh tlow divider
Xsink vin 0 vout vfb vref e hold vbn vbp output_sink

* output network
Co vout n1 1u
Resr n1 n2 {esr}
Lesr n2 0 0.5n
Iload vout 0 {iload}

* loop breaks
* Each input keeps its DC through the inductor and is driven or held in AC through the capacitor,
* so the operating point is the regulating one while both loops stay open in AC.
LBV vfb inp {lbreak}
CBV inp injv {cbreak}
Vinjv injv 0 dc 0 ac 0
LBI hp gin {lbreak}
CBI gin inji {cbreak}
Vinji inji 0 dc 0 ac 0
LBR vout gref {lbreak}
CBR gref 0 {cbreak}

* probes, switched by the 1 mOhm and 1 TOhm resistors from the control section
* Each switch resistor sits on the probed node's side, because a large capacitor on the node itself
* swamps the node's own capacitance in the AC solution.
Iprobe 0 e dc 0 ac 0
Rshort e short 1e12
Cshort short short_meter {cbreak}
Vmeter_e short_meter 0 0
Rhold vout vout_hold 1e12
Chold vout_hold 0 {cbreak}

* Start the operating point near regulation, because from zero it can stop silently
* in a transient solution with the output at a rail.
.nodeset v(vout)={vrange} v(e)={vdd-1.6} v(g)={vdd-0.85}

.control

* check regulation
op
let regerr = abs(v(vout)/v(range) - 1)
let vout_dc = v(vout)
echo "vout_v = $&vout_dc"

if regerr < 0.05

  * drive E with a current, loops held
  alter Iprobe acmag = 1
  ac dec 40 1k 1g
  let e_conductance = real(1 / v(e))
  let e_capacitance = imag(1 / v(e)) / (2 * pi * real(frequency))
  let e_impedance = mag(v(e)) / mag(v(e)[0])
  let follower_gain = mag(v(g) / v(e)) / mag(v(g)[0] / v(e)[0])
  meas ac conductance_e find e_conductance at=10k
  meas ac capacitance_e find e_capacitance at=100k
  let r_eo = 1e-6 / conductance_e
  let c_e = 1e12 * capacitance_e
  echo "r_eo_mohm = $&r_eo"
  echo "c_e_pf = $&c_e"

  * find both poles at -3 dB
  * A failed search keeps the value it had, so each starts at zero and prints only when found.
  let pole_e = 0
  let pole_bo = 0
  meas ac pole_e when e_impedance=0.7071 fall=1
  meas ac pole_bo when follower_gain=0.7071 fall=1
  if pole_e > 0
    let p_e = 1e-3 * pole_e
    echo "p_e_khz = $&p_e"
  else
    echo "budget_core: no -3 dB point of the E impedance"
  end
  if pole_bo > 0
    let p_bo = 1e-6 * pole_bo
    echo "p_bo_mhz = $&p_bo"
  else
    echo "budget_core: no -3 dB point of the follower"
  end

  * hold VOUT, read the pass drain and the sense voltage
  alter Rhold = 1m
  ac dec 40 1k 1g
  let pass_gm = mag(i(vmeter_pass) / (v(vin) - v(g)))
  let sense_ratio = mag((v(sense) - v(vout)) / (v(vin) - v(g)))
  meas ac g_mp find pass_gm at=1k
  meas ac sense_gain_low find sense_ratio at=1k
  echo "g_mp_s = $&g_mp"
  echo "sense_gain = $&sense_gain_low"

  * short E, drive the OTA input
  alter Rhold = 1e12
  alter Iprobe acmag = 0
  alter Rshort = 1m
  alter Vinjv acmag = 1
  ac dec 40 1k 1g
  let ota_gm = mag(i(vmeter_e) / (v(inp) - v(vref)))
  meas ac g_e find ota_gm at=1k
  let g_e_micro = 1e6 * g_e
  echo "g_e_us = $&g_e_micro"

  * short E, drive G_I
  alter Vinjv acmag = 0
  alter Vinji acmag = 1
  ac dec 40 1k 1g
  let gi_net = mag(i(vmeter_e) / (v(gin) - v(gref)))
  let gi_fe = mag(i(vmeter_inje) / (v(gin) - v(gref)))
  let gi_fd = mag(i(vmeter_injd) / (v(gin) - v(gref)))
  meas ac g_i find gi_net at=1k
  meas ac g_i_fe find gi_fe at=1k
  meas ac g_i_fd find gi_fd at=1k
  let g_i_micro = 1e6 * g_i
  let g_i_fe_micro = 1e6 * g_i_fe
  let g_i_fd_micro = 1e6 * g_i_fd
  echo "g_i_us = $&g_i_micro"
  echo "g_i_fe_us = $&g_i_fe_micro"
  echo "g_i_fd_us = $&g_i_fd_micro"

else
  echo "budget_core: output not regulated at the operating point"
end
.endc
.end
