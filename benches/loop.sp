* Loop gains of the regulator
.param iload=0.02 esr=0.01 vrange=1.8
.param vselect={min(vdd - 0.15, 3.0)} range_high={vrange > 1.5 ? 1 : 0}
.param lbreak=1e12 cbreak=1e6
.param limload=0 lshort=0
.param rover={lshort > 0.5 ? 0.2 : vrange/0.08}

* supplies and references
Vsup vsrc 0 {vdd}
Rsup vsrc vin 50m
Vcl vclean 0 3.0
Ibias vclean ibias 5u
Rbn ibias vclean 20meg
Vr vr0 0 0.6
Rr vr0 vref 10k
Vhold hold 0 0
Vrng rng 0 {vrange}
Vmode mode 0 {limload}

* bias and the core, with its loops brought out at ports
XB vin 0 ibias vbn vbnc vbp vbpc bias
Xcore vin 0 vout inp vref hold e vbn vbnc vbp vbpc sense hp gin gref lin lref ldo_core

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
Rover vout ro {rover}
RSO ro 0 1e12

* breaks, each a DC path through L and an injection through C, opened and
* closed by the 1 mOhm and 1 TOhm resistors from the control section
Vinjv injv 0 dc 0 ac 0
LBV vfb inp {lbreak}
RBV vfb inp 1e12
CBV injv cv {cbreak}
RCV cv inp 1e12
Vinji inji 0 dc 0 ac 0
LBI gref gin {lbreak}
RBI hp gin 1m
CBI inji ci {cbreak}
RCI ci gin 1e12
LBR vout gref {lbreak}
RBR vout gref 1m
CBR gref cr {cbreak}
RCR cr 0 1e12

* The limiter compares SENSE with VOUT, so both of its inputs are broken.
* Each is held by a source set to its own DC level, because an inductor in the
* reference path did not carry the threshold current at DC, and one beside a
* 1 mOhm short made the AC solution jump at single frequencies.
Vinjl lin ls dc 0 ac 0
RBS sense ls 1m
Vls lss 0 dc 0
RCS lss ls 1e12
RBL vout lref 1m
Vlref lrs 0 dc 0
RCL lrs lref 1e12

* Start the operating point near regulation, because from zero it can stop silently
* in a transient solution with the output at a rail. The gate is set for the load: a square-law
* pass device whose gate sits 0.85 V below VIN at 20 mA and 1.01 V below at 55 mA (typical, extracted
* core), so that 0.61 V of it is the threshold. With the 20 mA level at 55 mA, Newton found the V
* loop's operating point but not the same point again for its ac run at typical.
.param vgate={vdd - 0.61 - 0.24 * sqrt(max(iload, 1e-4) / 0.02)}
.nodeset v(vout)={vrange} v(e)={vdd-1.6} v(xcore.g)={vgate}

.control
set wr_singlescale

* V loop, I loop closed
op
let regerr = abs(v(vout)/v(rng) - 1)
let dolimit = v(mode)
alter RCV = 1m
alter Vinjv acmag = 1
ac dec 40 10m 100meg
let tv = -v(vfb)/v(inp)
if op1.regerr < 0.05
  wrdata loop_v.txt tv
else
  echo "loop: output not regulated at the operating point"
end

* I loop, V loop opened in AC
alter Vinjv acmag = 0
alter RBI = 1e12
alter RCI = 1m
alter RBR = 1e12
alter RCR = 1m
alter Vinji acmag = 1
ac dec 40 10m 100meg
let ti = -(v(hp)-v(vout))/v(gin)
if op1.regerr < 0.05
  wrdata loop_i.txt ti
end

* limit loop, load set to draw 80 mA, or a 0.2 Ohm short with lshort=1, run with limload=1
if op1.dolimit > 0.5
  alter Vinji acmag = 0
  alter RCV = 1e12
  alter RBV = 1m
  alter RCI = 1e12
  alter RBI = 1m
  alter RCR = 1e12
  alter RBR = 1m
  alter Iload dc = 0
  alter RSO = 1m
  op
  let voutdc = v(vout)
  let sensedc = v(sense)
  let limit_ma = v(ro) * 1e6
  let limsense = v(sense) - v(vout)
  print limit_ma
  * Write no loop data unless the limiter holds the sense voltage near its threshold,
  * so that a limit out of control fails the rows instead of passing as a loop that never crosses.
  let limok = (limsense gt 0.25) * (limsense lt 0.35)
  if op2.limok < 0.5
    echo "loop: current limit not in control, sense voltage $&limsense V"
  end
  alter Vlref dc = $&voutdc
  alter Vls dc = $&sensedc
  alter RBL = 1e12
  alter RCL = 1m
  alter Vinjl acmag = 1
  op
  ac dec 40 10m 100meg
  let tl = -(v(sense)-v(vout))/v(lin)
  if op2.limok > 0.5
    wrdata loop_limit.txt tl
  end

  * I loop alone at the limit's operating point, where g_mP is about 1.85 times that at 20 mA,
  * with the limit and V loops opened in AC
  alter Vinjl acmag = 0
  alter RBS = 1e12
  alter RCS = 1m
  alter RBV = 1e12
  alter RCV = 1m
  alter RBI = 1e12
  alter RCI = 1m
  alter RBR = 1e12
  alter RCR = 1m
  alter Vinji acmag = 1
  ac dec 40 10m 100meg
  let til = -(v(hp)-v(vout))/v(gin)
  if op2.limok > 0.5
    wrdata loop_ilimit.txt til
  end
end

.endc
.end
