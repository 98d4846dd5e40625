* Comparator offset by bisection

.param vcl = {min(vdd - 0.15, 3.0)}

* supplies
Vcl vclsrc 0 {vcl}
Rcl vclsrc vcl 10
Vlogic vlogic 0 {vlogic}

* one clock pulse
Vclk clksrc 0 pulse(0 {vcl} 1u 5n 5n 1u 4u 1)
Rclk clksrc clk 2k

* inputs: INP from the output capacitor, INN through the target's source resistance
Vcm cm 0 dc 1.2
Vd inp_src cm dc 0
Rinp inp_src inp 10m
Cout inp 0 1u
Rinn cm inn 1k

* device under test
X1 vcl vlogic 0 inp inn clk out comparator
Cload out 0 20f ; standard-cell input and wire

.options method=gear reltol=1e-4
.control
* keep the search state in the const plot, which every transient can see
setplot const
let levels = vector(2)
let levels[0] = 1.2
let levels[1] = 1.8
let offsets = vector(2)
let bracket = vector(2)
let k = 0
let lo = 0
let hi = 0
let mid = 0
let low_out = 0
let high_out = 0
let half = 0

while const.k lt 2
  alter vcm dc = const.levels[const.k]

* check that the search range brackets the flip
  alter vd dc = -20m
  tran 2n 1.9u
  let const.half = v(vlogic)[0]/2
  let const.low_out = v(out)[length(v(out)) - 1]
  destroy all
  alter vd dc = 20m
  tran 2n 1.9u
  let const.high_out = v(out)[length(v(out)) - 1]
  destroy all
  let const.bracket[const.k] = (const.low_out lt const.half) * (const.high_out gt const.half)

* bisect on INP - INN, a high output means above the offset
  let const.lo = -20m
  let const.hi = 20m
  repeat 13
    let const.mid = (const.lo + const.hi)/2
    alter vd dc = const.mid
    tran 2n 1.9u
    if v(out)[length(v(out)) - 1] gt const.half
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    destroy all
  end
  let const.offsets[const.k] = (const.lo + const.hi)/2
  let const.k = const.k + 1
end

let offset12_mv = offsets[0]*1e3
let offset18_mv = offsets[1]*1e3
let offset_bracketed = bracket[0]*bracket[1]
print offset12_mv offset18_mv offset_bracketed
.endc
.end
