* Device noise in ngspice

* Each device sits alone between a node and an AC ground and is fed by a 1 A AC current source.
* Output noise times input-referred noise, over 4kT, is then 1 for a purely thermal device.

* poly resistors, 5 kOhm of rppd and 1 MOhm of rhigh, each carrying DC current for 1/f noise
Itrpp 0 rpp dc 10u ac 1
XRPP rpp 0 0 rppd w=2u l=38.5u
Itrhi 0 rhi dc 1u ac 1
XRHI rhi 0 0 rhigh w=0.5u l=338u

* fully-on switches with no drain current
Vhigh high 0 {vdd}
Vlow low 0 1.2
Itnhv 0 nhv dc 0 ac 1
XMNHV nhv high 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
Itphv 0 phv dc 0 ac 1
XMPHV phv 0 high high sg13_hv_pmos w=0.5u l=0.4u ng=1
Itnlv 0 nlv dc 0 ac 1
XMNLV nlv low 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Itplv 0 plv dc 0 ac 1
XMPLV plv 0 low low sg13_lv_pmos w=0.5u l=0.13u ng=1

* a tap-tree switch at VFB with its body at VSS
Vtap tap 0 0.6
Vtapgate tapgate 0 {min(vdd - 0.3, 2.7)}
Itntap 0 ntap dc 0 ac 1
XMNTAP ntap tapgate tap 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* diode-connected NMOS at 40 uA, once with m=4 and once as four repeated instances
Itnm 0 nm dc 40u ac 1
XMNM nm nm 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=4
Itnr 0 nr dc 40u ac 1
XMNR1 nr nr 0 0 sg13_hv_nmos w=10u l=2u ng=1
XMNR2 nr nr 0 0 sg13_hv_nmos w=10u l=2u ng=1
XMNR3 nr nr 0 0 sg13_hv_nmos w=10u l=2u ng=1
XMNR4 nr nr 0 0 sg13_hv_nmos w=10u l=2u ng=1

* temperature probe
Btemp tempc 0 V=temper

.control
op
print v(rpp) v(rhi) v(nhv) v(phv) v(nlv) v(plv) v(ntap) v(nm) v(nr)
setplot const
let kt4 = 4 * 1.380649e-23 * (op1.v(tempc) + 273.15)

* ratio to 4kT at 10 Hz, 1 kHz and 100 kHz for each device
foreach dut rpp rhi nhv phv nlv plv ntap nm nr
  noise v($dut) It$dut dec 10 10 1meg
  setplot previous
  let ratio = onoise_spectrum * inoise_spectrum / const.kt4
  let at10 = ratio[0]
  let at1k = ratio[20]
  let at100k = ratio[40]
  let ohm = onoise_spectrum[30] / inoise_spectrum[30]
  let positive = mean(ratio gt 0)
  let density = onoise_spectrum[40]
  echo "device_noise: $dut, $&at10 at 10 Hz, $&at1k at 1 kHz, $&at100k at 100 kHz, $&ohm Ohm at 10 kHz, share above zero $&positive"
  set ratio_{$dut}_10 = "$&at10"
  set ratio_{$dut}_100k = "$&at100k"
  set onoise_{$dut} = "$&density"
  if positive lt 1
    set ratio_{$dut}_100k = "nan"
  end
  destroy all
  setplot const
end

let m_ratio = $onoise_nm / $onoise_nr
echo "rppd_thermal_ratio = $ratio_rpp_100k"
echo "rhigh_thermal_ratio = $ratio_rhi_100k"
echo "rppd_flicker_ratio = $ratio_rpp_10"
echo "rhigh_flicker_ratio = $ratio_rhi_10"
echo "nhv_thermal_ratio = $ratio_nhv_100k"
echo "phv_thermal_ratio = $ratio_phv_100k"
echo "ntap_thermal_ratio = $ratio_ntap_100k"
echo "nlv_thermal_ratio = $ratio_nlv_100k"
echo "plv_thermal_ratio = $ratio_plv_100k"
echo "m_to_repeated_ratio = $&m_ratio"
.endc
.end
