* Idle current by branch
.param vrange=1.8 esr=0.01
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/circuits/ota.sp
.include $ROOT/circuits/follower.sp
.include $ROOT/circuits/pass_array.sp
.include $ROOT/circuits/iloop_gi.sp
.include $ROOT/benches/lib/board.sp

* reference regulator, wired as in the iq bench
Vsup_ref vsup_ref 0 {vdd}
Vbias_ref bias_supply_ref 0 {vdd}
Ibias_ref bias_supply_ref ibias_ref 5u
Xinputs_ref vlogic_ref vref_ref vtarget_ref clk_ref sel_ref t0_ref t1_ref t2_ref t3_ref t4_ref 0
+ quiet_inputs vrange={vrange} code=16
Xboard vsup_ref vout_ref 0 vlogic_ref vref_ref ibias_ref vtarget_ref sel_ref t0_ref t1_ref t2_ref
+ t3_ref t4_ref clk_ref cmp_out_ref board esr={esr}

* supply and bias of the split regulator
Vsup vsup 0 {vdd}
Rsupply vsup vin 50m
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias 5u
Rbias_source ibias 0 1g
Cbias_pin ibias 0 0.2p

* logic inputs, reference and target through the board's source resistance
Xinputs vlogic_src vref_src vtarget_src clk_src sel_src t0_src t1_src t2_src t3_src t4_src 0
+ quiet_inputs vrange={vrange} code=16
Rlogic vlogic_src vlogic 10
Rref vref_src vref 1k
Rtarget vtarget_src vtarget 1k
Rsel sel_src sel18 1k
Rtrim0 t0_src trim0 1k
Rtrim1 t1_src trim1 1k
Rtrim2 t2_src trim2 1k
Rtrim3 t3_src trim3 1k
Rtrim4 t4_src trim4 1k
Rclk clk_src cmp_clk 1k

* output capacitor
Cout vout cout_esr 1u
Resr cout_esr cout_esl {esr}
Lesl cout_esl 0 0.5n

* ammeters from the common input, one for each block
Vmeter_bias vin vin_bias 0
Vmeter_clamp vin vin_clamp 0
Vmeter_monitor vin vin_monitor 0
Vmeter_ota vin vin_ota 0
Vmeter_follower vin vin_follower 0
Vmeter_pass vin vin_pass 0
Vmeter_iloop vin vin_iloop 0
Vmeter_sink vin vin_sink 0

* ammeters inside the regulator
* The clamped rail feeds only the level shifters and the comparator behind its meter, so the clamp's
* own current is its input less that rail.
Vmeter_rail vcl_clamp vcl 0
Vmeter_divider vout vout_divider 0
Vmeter_sense sense_pass sense 0

* bias and housekeeping
Xbias vin_bias 0 ibias vbn vbnc vbp vbpc bias
Xclamp vin_clamp 0 vcl_clamp vbn vbp vclamp
Xmonitor vin_monitor 0 vlogic ibias hold_l hold_b supply_monitor

* level shifters
Xshift18 vcl vlogic 0 sel18 s18 s18b hold_l 0 level_shifter
Xshift0 vcl vlogic 0 trim0 t0 t0b hold_l 0 level_shifter
Xshift1 vcl vlogic 0 trim1 t1 t1b hold_l 0 level_shifter
Xshift2 vcl vlogic 0 trim2 t2 t2b hold_l 0 level_shifter
Xshift3 vcl vlogic 0 trim3 t3 t3b hold_l 0 level_shifter
Xshift4 vcl vlogic 0 trim4 t4 t4b 0 hold_l level_shifter
Xshiftclk vcl vlogic 0 cmp_clk clkh clkhb hold_l 0 level_shifter

* regulation loop
Xdivider vout_divider 0 vfb s18 s18b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b divider
Xsink vin_sink 0 vout vfb vref e hold_b vbn vbp output_sink

* core, with the wire loads of ldo_core
XOTA vin_ota 0 vfb vref e vbn vbp vbpc tail tsw fe fd ota
XFOL vin_follower 0 e g hold_b vbp follower
XPASS vin_pass g vout sense_pass pass_array
XGI vin_iloop 0 vout sense hp hp vout sense vout fe fd tail tsw vbn vbp iloop_gi
CWE e 0 10f
CWG g 0 0.5p
CWS sense 0 50f

* trim comparator
Xcompare vcl vlogic 0 vout vtarget clkh cmp_out comparator

* start both regulators at regulation, as the iq bench does
* The shared start names the reference regulator's nodes and the split one's output, so the split
* regulator's own nodes and the reference output are set here. Their joint operating point fails
* gmin and source stepping, and ngspice's transient fallback left both outputs 1% high, where no load
* leaves only the divider to pull them down (1.8184 V at 300 us, typical), so the first point holds
* both outputs and both comparators' latches as the iq bench does.
.include $ROOT/benches/lib/near_regulation.sp
.include $ROOT/benches/lib/no_load_start.sp
.nodeset v(vout_ref)={vrange} v(e)={vdd-1.6} v(g)={vdd-0.85} v(vfb)=0.6 v(vcl)={min(vdd-0.05, 2.73)}
.nodeset v(tsw)=0
Ibleed_ref vout_ref 0 pwl(0 1m 100u 1m 700u 0)
.ic v(vout_ref)={vrange} v(xcompare.q)=0

.option method=gear reltol=1e-4
.control
save v(vout) v(vout_ref) v(vtarget_ref) i(vsup) i(vsup_ref) i(vbias_ref) i(vbias)
save i(vmeter_bias) i(vmeter_clamp) i(vmeter_monitor) i(vmeter_ota) i(vmeter_follower)
save i(vmeter_pass) i(vmeter_iloop) i(vmeter_sink) i(vmeter_rail) i(vmeter_divider) i(vmeter_sense)
* averaged over the last 100 us of 1.2 ms, as in the iq bench, once the outputs have crept to their level
tran 0.5u 1.2m

* average the last 100 us
meas tran supply_ref avg i(vsup_ref) from=1.1m to=1.2m
meas tran bias_ref avg i(vbias_ref) from=1.1m to=1.2m
meas tran ibias avg i(vbias) from=1.1m to=1.2m
meas tran bias avg i(vmeter_bias) from=1.1m to=1.2m
meas tran clamp avg i(vmeter_clamp) from=1.1m to=1.2m
meas tran monitor avg i(vmeter_monitor) from=1.1m to=1.2m
meas tran ota avg i(vmeter_ota) from=1.1m to=1.2m
meas tran follower avg i(vmeter_follower) from=1.1m to=1.2m
meas tran pass avg i(vmeter_pass) from=1.1m to=1.2m
meas tran iloop avg i(vmeter_iloop) from=1.1m to=1.2m
meas tran sink avg i(vmeter_sink) from=1.1m to=1.2m
meas tran rail avg i(vmeter_rail) from=1.1m to=1.2m
meas tran divider avg i(vmeter_divider) from=1.1m to=1.2m
meas tran sense avg i(vmeter_sense) from=1.1m to=1.2m
meas tran supply_swing pp i(vsup) from=1.1m to=1.2m
meas tran vout_end find v(vout) at=1.2m
meas tran vout_ref_end find v(vout_ref) at=1.2m
meas tran vout_start find v(vout) at=1.1m
meas tran vout_ref_start find v(vout_ref) at=1.1m

* average only regulated, settled outputs
let target = v(vtarget_ref)[0]
let worst_err = 100 * max(max(abs(vout_start / target - 1), abs(vout_end / target - 1)), max(abs(vout_ref_start / target - 1), abs(vout_ref_end / target - 1)))
echo "budget_iq: largest output error $&worst_err % from 1.1 to 1.2 ms"
if worst_err gt 1
  echo "budget_iq: an output is not regulated while the currents are averaged"
  quit 1
end

* convert and add up
* The divider and sense currents are parts of the pass array's current, so they are printed but not added.
let iq_ref = -(supply_ref + bias_ref) * 1e6
let iq_ibias = -ibias * 1e6
let iq_bias = bias * 1e6
let iq_vclamp = (clamp - rail) * 1e6
let iq_shifters_comparator = rail * 1e6
let iq_monitor = monitor * 1e6
let iq_ota = ota * 1e6
let iq_follower = follower * 1e6
let iq_pass = pass * 1e6
let iq_iloop = iloop * 1e6
let iq_sink = sink * 1e6
let iq_divider = divider * 1e6
let iq_sense = sense * 1e9
let iq_swing = supply_swing * 1e9
let iq_house = iq_ibias + iq_bias + iq_vclamp + iq_shifters_comparator + iq_monitor + iq_sink
let iq_total = iq_house + iq_ota + iq_follower + iq_pass + iq_iloop
let iq_difference = (iq_total - iq_ref) * 1e3

* report
echo "vout_v = $&vout_end"
echo "vout_ref_v = $&vout_ref_end"
echo "iq_ibias_ua = $&iq_ibias"
echo "iq_bias_ua = $&iq_bias"
echo "iq_ota_ua = $&iq_ota"
echo "iq_follower_ua = $&iq_follower"
echo "iq_iloop_ua = $&iq_iloop"
echo "iq_pass_ua = $&iq_pass"
echo "iq_divider_ua = $&iq_divider"
echo "iq_sense_na = $&iq_sense"
echo "iq_vclamp_ua = $&iq_vclamp"
echo "iq_monitor_ua = $&iq_monitor"
echo "iq_sink_ua = $&iq_sink"
echo "iq_shifters_comparator_ua = $&iq_shifters_comparator"
echo "iq_total_ua = $&iq_total"
echo "iq_ua = $&iq_ref"
echo "iq_difference_na = $&iq_difference"
echo "iq_swing_na = $&iq_swing"
.endc
.end
