* Loop gain of the leakage sink path
.param iload=0 ileak=50u esr=0.01 vrange=1.8
.param vselect={min(vdd - 0.15, 3.0)} range_high={vrange > 1.5 ? 1 : 0}
.param lbreak=1e12 cbreak=1e6

* supplies and references
Vsup vsrc 0 {vdd}
Rsup vsrc vin 50m
Vcl vclean 0 3.0
Ibias vclean ibias 5u
Rbn ibias vclean 20meg
Vr vr0 0 0.6
Rr vr0 vref 10k
Vhold hold 0 0
Vtarget vtarget 0 {vrange}

* bias and the core, its ports joined as in ldo_top
XB vin 0 ibias vbn vbnc vbp vbpc bias
Xcore vin 0 vout inp vref hold e vbn vbnc vbp vbpc sense hp hp vout sense vout ldo_core

* divider at code 16 with its selects at the level shifters' rail
Vs18 s18 0 {vselect * range_high}
Vs18b s18b 0 {vselect * (1 - range_high)}
Vlow tlow 0 0
Vhigh thigh 0 {vselect}
Xdivider vout 0 vfb s18 s18b tlow thigh tlow thigh tlow thigh tlow thigh thigh tlow divider

* output sink, its current read by Vsink and its detector input broken at es
Vsink vout vsk 0
Xsink vin 0 vsk vfb vref es hold vbn vbp output_sink

* output network and load
* The rows run at 125 C with no load, the only state in which the sink regulates. ileak is pushed
* into VOUT beside the array's own leakage to hold the sink on at every corner, and at 50 uA the
* detector pair is near balance, where its gain and so the loop's crossover are highest. A 10 mOhm
* ESR leaves the least gain margin.
Co vout n1 1u
Resr n1 n2 {esr}
Lesr n2 0 0.5n
Iload vout 0 {iload}
Ileak 0 vout {ileak}

* breaks at the sink's detector gate, the only load on E outside the core, and at the OTA's
* VFB input, each a DC path through L and an injection through C, opened and closed by the
* resistors' ac values alone, so that both ac runs solve the same DC circuit
LBE e es {lbreak}
RBE e es 1m ac=1m
CBE inje ce {cbreak}
RCE ce es 1m ac=1e12
Vinje inje 0 dc 0 ac 0
LBV vfb inp {lbreak}
RBV vfb inp 1m ac=1m
CBV injv cv {cbreak}
RCV cv inp 1m ac=1e12
Vinjv injv 0 dc 0 ac 0

* Start near regulation with E high, since the array is almost cut off
.nodeset v(vout)={vrange} v(e)={vdd-0.35} v(xcore.g)={vdd-0.01}

.option method=gear reltol=1e-4
.control
set wr_singlescale
option keepopinfo
set ac_sweep = ( dec 40 10m 100meg )

* sink path alone, V loop through the pass array closed
* Each run also needs the sink to carry current, or a sink left off would pass as a loop that
* never crosses unity.
alter RBE ac = 1e12
alter RCE ac = 1m
alter Vinje acmag = 1
set ac_run = sink
set op_check = "(abs(v(vout) / v(vtarget) - 1) lt 0.02) and (i(vsink) gt 1e-6)"
.include $ROOT/benches/lib/checked_ac.sp
let ts = -v(e)/v(es)
let ts_peak = vecmax(mag(ts))

* print the sink's operating point
setplot previous
let sink_ua = i(vsink) * 1e6
let sink_e_v = v(e)
let sink_gate_gap_mv = (v(vin) - v(xcore.g)) * 1e3
print sink_ua sink_e_v sink_gate_gap_mv
setplot next

if ts_peak > 1
  wrdata sink_loop.txt ts
else
  echo "sink_loop: the sink path stays under unity gain, its detector is saturated or off"
end

* every path from VFB to VOUT, sink and pass array together
alter Vinje acmag = 0
alter RCE ac = 1e12
alter RBE ac = 1m
alter RBV ac = 1e12
alter RCV ac = 1m
alter Vinjv acmag = 1
set ac_run = leak
set op_check = "(abs(v(vout) / v(vtarget) - 1) lt 0.02) and (i(vsink) gt 1e-6)"
.include $ROOT/benches/lib/checked_ac.sp
let tv = -v(vfb)/v(inp)
wrdata leak_loop.txt tv
.endc
.end
