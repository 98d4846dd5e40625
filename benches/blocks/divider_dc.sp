* Divider ratios and steps
.param vsel = 2.0

* supply and load
Vout vout 0 1.8
Iprobe 0 vfb dc 0 ac 0

* select drivers at the level shifters' high level
Vs18 s18d 0 {vsel}
Vs18b s18bd 0 0
Vt0 t0d 0 0
Vt0b t0bd 0 0
Vt1 t1d 0 0
Vt1b t1bd 0 0
Vt2 t2d 0 0
Vt2b t2bd 0 0
Vt3 t3d 0 0
Vt3b t3bd 0 0
Vt4 t4d 0 0
Vt4b t4bd 0 0
Rs18 s18d s18 1k
Rs18b s18bd s18b 1k
Rt0 t0d t0 1k
Rt0b t0bd t0b 1k
Rt1 t1d t1 1k
Rt1b t1bd t1b 1k
Rt2 t2d t2 1k
Rt2b t2bd t2b 1k
Rt3 t3d t3 1k
Rt3b t3bd t3b 1k
Rt4 t4d t4 1k
Rt4b t4bd t4b 1k

Xdut vout 0 vfb s18 s18b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b divider

.control
let vh = 2.0
let lsb = 1/312
let gain = vector(32)
let supply = 0
let range = 0
while range < 2

  * pick the ladder and its output
  if range = 0
    alter vout dc = 1.8
    alter vs18 dc = 2.0
    alter vs18b dc = 0
    let nominal = 1/3
  else
    alter vout dc = 1.2
    alter vs18 dc = 0
    alter vs18b dc = 2.0
    let nominal = 1/2
  end

  * step through every code
  let code = 0
  while code < 32
    let rest = code
    let b4 = floor(rest/16)
    let rest = rest - 16*b4
    let b3 = floor(rest/8)
    let rest = rest - 8*b3
    let b2 = floor(rest/4)
    let rest = rest - 4*b2
    let b1 = floor(rest/2)
    let b0 = rest - 2*b1
    let x = vh*b0
    let y = vh - x
    alter vt0 dc = $&x
    alter vt0b dc = $&y
    let x = vh*b1
    let y = vh - x
    alter vt1 dc = $&x
    alter vt1b dc = $&y
    let x = vh*b2
    let y = vh - x
    alter vt2 dc = $&x
    alter vt2b dc = $&y
    let x = vh*b3
    let y = vh - x
    alter vt3 dc = $&x
    alter vt3b dc = $&y
    let x = vh*b4
    let y = vh - x
    alter vt4 dc = $&x
    alter vt4b dc = $&y
    op
    let gain[code] = v(vout)/v(vfb)*nominal
    if code = 16
      let supply = -i(vout)
    end
    let code = code + 1
  end

  * errors against the ideal code and steps in output
  let ideal = 1/(1 - (vector(32) - 16)*lsb)
  let error = (gain/ideal - 1)*100
  let trim = (gain - 1)*100
  let steps = (gain[1,31] - gain[0,30])/gain[0,30]*100
  let lsbmin = vecmin(steps)
  let lsbmax = vecmax(steps)
  let nonmono = 0
  let k = 0
  while k < 31
    if steps[k] <= 0
      let nonmono = nonmono + 1
    end
    let k = k + 1
  end
  if range = 0
    let tag = 18
    let supply18 = supply*1e6
    echo "supply_1v8_ua = $&supply18"
  else
    let tag = 12
  end
  let e16 = error[16]
  let t0 = trim[0]
  let t1 = trim[1]
  let t15 = trim[15]
  let t17 = trim[17]
  let t30 = trim[30]
  let t31 = trim[31]
  let emax = vecmax(abs(error))
  echo "err_c16_pct_r$&tag = $&e16" 
  echo "trim_c0_pct_r$&tag = $&t0"
  echo "trim_c1_pct_r$&tag = $&t1"
  echo "trim_c15_pct_r$&tag = $&t15"
  echo "trim_c17_pct_r$&tag = $&t17"
  echo "trim_c30_pct_r$&tag = $&t30"
  echo "trim_c31_pct_r$&tag = $&t31"
  echo "err_max_pct_r$&tag = $&emax"
  echo "lsb_min_pct_r$&tag = $&lsbmin"
  echo "lsb_max_pct_r$&tag = $&lsbmax"
  echo "nonmonotonic_r$&tag = $&nonmono"
  let range = range + 1
end

* capacitance on VFB at 1 MHz, 1.8 V range, code 16
alter vout dc = 1.8
alter vs18 dc = 2.0
alter vs18b dc = 0
alter vt4 dc = 2.0
alter vt4b dc = 0
alter vt3 dc = 0
alter vt3b dc = 2.0
alter vt2 dc = 0
alter vt2b dc = 2.0
alter vt1 dc = 0
alter vt1b dc = 2.0
alter vt0 dc = 0
alter vt0b dc = 2.0
alter iprobe ac = 1
ac lin 1 1e6 1e6
let cap = imag(1/v(vfb))/(2*pi*1e6)*1e15
echo "vfb_cap_ff = $&cap"

* capacitance with both range switches open
alter vs18 dc = 0
ac lin 1 1e6 1e6
let cap = imag(1/v(vfb))/(2*pi*1e6)*1e15
echo "vfb_cap_open_ff = $&cap"
.endc
.end
