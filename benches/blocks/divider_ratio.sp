* Divider ratio through the tap trees at codes 0, 16 and 31
.param vselect={min(vdd - 0.15, 3.0)}

* output and selects, 1.8 V range
Vout vout 0 dc 1.8 ac 1
Vs18 s18 0 {vselect}
Vs18b s18b 0 0
Vt0 t0 0 0
Vt0b t0b 0 {vselect}
Vt1 t1 0 0
Vt1b t1b 0 {vselect}
Vt2 t2 0 0
Vt2b t2b 0 {vselect}
Vt3 t3 0 0
Vt3b t3b 0 {vselect}
Vt4 t4 0 0
Vt4b t4b 0 {vselect}
Xdut vout 0 vfb s18 s18b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b divider
Cfb vfb 0 1p ; OTA input

.options method=gear reltol=1e-4
.control
* Vectors live in the plot of their analysis, so values kept between runs are variables.
op
let level = v(s18)
set high = "$&level"
set worst = 0
foreach range 18 12

  * pick the range
  if $range = 18
    set nominal = 0.333333333333
    alter vout dc = 1.8
    alter vs18 dc = $high
    alter vs18b dc = 0
  else
    set nominal = 0.5
    alter vout dc = 1.2
    alter vs18 dc = 0
    alter vs18b dc = $high
  end

  * set each code's bits, then compare VFB with its ideal fraction of VOUT
  foreach code 0 16 31
    let rest = $code
    let b4 = floor(rest / 16)
    let rest = rest - 16 * b4
    let b3 = floor(rest / 8)
    let rest = rest - 8 * b3
    let b2 = floor(rest / 4)
    let rest = rest - 4 * b2
    let b1 = floor(rest / 2)
    let b0 = rest - 2 * b1
    let level = $high * b0
    let other = $high - level
    alter vt0 dc = $&level
    alter vt0b dc = $&other
    let level = $high * b1
    let other = $high - level
    alter vt1 dc = $&level
    alter vt1b dc = $&other
    let level = $high * b2
    let other = $high - level
    alter vt2 dc = $&level
    alter vt2b dc = $&other
    let level = $high * b3
    let other = $high - level
    alter vt3 dc = $&level
    alter vt3b dc = $&other
    let level = $high * b4
    let other = $high - level
    alter vt4 dc = $&level
    alter vt4b dc = $&other
    op
    let ideal = $nominal * (1 - ($code - 16) / 312)
    let error = (v(vfb) / v(vout) / ideal - 1) * 100
    echo "tap_error_c{$code}_r{$range}_pct = $&error"
    let worst = $worst
    if abs(error) > worst
      let worst = abs(error)
      set worst = "$&worst"
    end
  end

  * capacitive ratio at 1 MHz against the string's, code 31
  ac lin 1 1e6 1e6
  let ideal = $nominal * (1 - 15 / 312)
  let error = (mag(v(vfb)) / ideal - 1) * 100
  echo "ratio_1mhz_error_r{$range}_pct = $&error"
end
echo "tap_error_max_pct = $worst"
.endc
.end
