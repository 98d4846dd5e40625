* Divider tap ratios for the trim-yield sweep
.param vselect={min(vdd - 0.15, 3.0)}

* output and selects, code 16 on the 1.8 V ladder
Vout vout 0 1.8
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
Vt4 t4 0 {vselect}
Vt4b t4b 0 0
Xdut vout 0 vfb s18 s18b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b divider
Cfb vfb 0 1p ; OTA input and wiring

.options method=gear reltol=1e-4
.control
* 1.8 V range
op
let r18_c0 = v(xdut.a0) / v(vout)
let r18_c16 = v(xdut.a16) / v(vout)
let r18_c31 = v(xdut.a31) / v(vout)
let r18_vfb = v(vfb) / v(vout)
echo "ratio18_c0 = $&r18_c0"
echo "ratio18_c16 = $&r18_c16"
echo "ratio18_c31 = $&r18_c31"
echo "ratio18_vfb = $&r18_vfb"

* 1.2 V range, same code
let select = v(s18)
alter vout dc = 1.2
alter vs18 dc = 0
alter vs18b dc = $&select
op
let r12_c0 = v(xdut.b0) / v(vout)
let r12_c16 = v(xdut.b16) / v(vout)
let r12_c31 = v(xdut.b31) / v(vout)
let r12_vfb = v(vfb) / v(vout)
echo "ratio12_c0 = $&r12_c0"
echo "ratio12_c16 = $&r12_c16"
echo "ratio12_c31 = $&r12_c31"
echo "ratio12_vfb = $&r12_vfb"
.endc
.end
