* Output sink against VFB, E and HOLD_B
.param leak = 14u

* input, bias and reference
Vsup vsup 0 {vdd}
Rsup vsup vin 0.05
Ib 0 ibp dc 5u
Rib ibp ib 1k
Xbias vin 0 ib vbn vbnc vbp vbpc bias
Vref vrefd 0 0.6
Rref vrefd vref 10k

* feedback, OTA output and hold, each from a bench source
Vfb vfbd 0 0.6
Rfb vfbd vfb 10k
Ve vin ed 1.6
Re ed e 100k
Vhold holdd 0 0
Rhold holdd hold 10k

* output held at 1.8 V through an ammeter
Vout vout 0 1.8

Vam vin vins 0
Xdut vins 0 vout vfb vref e hold vbn vbp output_sink

.control
option method=gear reltol=1e-4

* idle, regulating at the corner
op
let idle = -i(vout)*1e9
let iq = i(vam)*1e6
let refdrop = v(vin) - v(xdut.ref)
echo "sink_idle_na = $&idle"
echo "detector_ua = $&iq"
echo "ref_below_vin_v = $&refdrop"

* sink against VFB
dc vfb 0.594 0.633 0.0005
let over = (v(vfb)/0.6 - 1)*100
let sink = -i(vout)
meas dc thr_ovs find over when sink=1m > /dev/null
meas dc onset_ovs find over when sink=10u > /dev/null
meas dc sink_0 find sink when over=0 > /dev/null
meas dc sink_2 find sink when over=2 > /dev/null
meas dc sink_6 find sink when over=5 > /dev/null
let sink5 = sink_6*1e3
let s0 = sink_0*1e9
let s2 = sink_2*1e6
echo "overshoot_threshold_pct = $&thr_ovs"
echo "overshoot_onset_pct = $&onset_ovs"
echo "sink_vfb_0pct_na = $&s0"
echo "sink_vfb_2pct_ua = $&s2"
echo "overshoot_sink_5pct_ma = $&sink5"

* sink against E, VFB back at VREF
alter vfb dc = 0.6
dc ve 2.0 0.2 -0.01
let sink = -i(vout)
let below = v(vin) - v(e)
meas dc thr_leak find below when sink=28u > /dev/null
meas dc sink_13 find sink when below=1.3 > /dev/null
meas dc sink_06 find sink when below=0.6 > /dev/null
meas dc sink_03 find sink when below=0.3 > /dev/null
let s13 = sink_13*1e9
let s06 = sink_06*1e6
let s03 = sink_03*1e6
echo "leak_threshold_below_vin_v = $&thr_leak"
echo "sink_e_vin_1v3_na = $&s13"
echo "sink_e_vin_0v6_ua = $&s06"
echo "sink_e_vin_0v3_ua = $&s03"
.endc
.end
