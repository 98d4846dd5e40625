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
Vtarget vtarget 0 {vrange}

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

* breaks, each a DC path through L and an injection through C
* The control section opens and closes them by the resistors' ac values alone, so that every ac run
* solves the same DC circuit, with each injection node tied by 1 mOhm.
Vinjv injv 0 dc 0 ac 0
LBV vfb inp {lbreak}
RBV vfb inp 1m ac=1e12
CBV injv cv {cbreak}
RCV cv inp 1m ac=1e12
Vinji inji 0 dc 0 ac 0
LBI gref gin {lbreak}
RBI hp gin 1m ac=1m
CBI inji ci {cbreak}
RCI ci gin 1m ac=1e12
LBR vout gref {lbreak}
RBR vout gref 1m ac=1m
CBR gref cr {cbreak}
RCR cr 0 1m ac=1e12

* The limiter compares SENSE with VOUT, so both of its inputs are broken. Each keeps a 1 mOhm
* path at DC and is held to ground in AC, because an inductor in the reference path did not
* carry the threshold current at DC, and one beside a 1 mOhm short made the AC solution jump
* at single frequencies.
Vinjl lin ls dc 0 ac 0
RBS sense ls 1m ac=1m
RCS ls 0 1e12 ac=1e12
RBL vout lref 1m ac=1m
RCL lref 0 1e12 ac=1e12

* Start the operating point near regulation, because from zero it can stop silently
* in a transient solution with the output at a rail. The gate is set for the load: a square-law
* pass device whose gate sits 0.85 V below VIN at 20 mA and 1.01 V below at 55 mA (typical, extracted
* core), so that 0.61 V of it is the threshold. With the 20 mA level at 55 mA, Newton found the V
* loop's operating point but not the same point again for its ac run at typical.
.param vgate={vdd - 0.61 - 0.24 * sqrt(max(iload, 1e-4) / 0.02)}
.nodeset v(vout)={vrange} v(e)={vdd-1.6} v(xcore.g)={vgate}

.csparam limload={limload}

.control
set wr_singlescale
option keepopinfo
set ac_sweep = ( dec 40 10m 100meg )

if limload < 0.5

  * V loop, I loop closed
  alter RCV ac = 1m
  alter Vinjv acmag = 1
  set ac_run = vloop
  .include $ROOT/benches/lib/checked_ac.sp
  let tv = -v(vfb)/v(inp)
  wrdata loop_v.txt tv

  * I loop, V loop opened in AC
  alter Vinjv acmag = 0
  alter RBI ac = 1e12
  alter RCI ac = 1m
  alter RBR ac = 1e12
  alter RCR ac = 1m
  alter Vinji acmag = 1
  set ac_run = iloop
  .include $ROOT/benches/lib/checked_ac.sp
  let ti = -(v(hp)-v(vout))/v(gin)
  wrdata loop_i.txt ti

else

  * limit loop, load set to draw 80 mA, or a 0.2 Ohm short with lshort=1
  * The output is then below its range, so each run checks instead that the limiter holds the sense
  * voltage near its threshold. A limit out of control then fails the rows instead of passing as a
  * loop that never crosses.
  alter Iload dc = 0
  alter RSO = 1m
  alter RBV ac = 1m
  alter RBL ac = 1e12
  alter RCL ac = 1m
  alter Vinjl acmag = 1
  set ac_run = limit
  set op_check = "(v(sense) - v(vout) gt 0.25) and (v(sense) - v(vout) lt 0.35)"
  .include $ROOT/benches/lib/checked_ac.sp
  let tl = -(v(sense)-v(vout))/v(lin)
  wrdata loop_limit.txt tl

  * print the limit current and sense voltage
  setplot previous
  let limit_ma = v(ro) * 1e6
  let limit_sense_v = v(sense) - v(vout)
  print limit_ma limit_sense_v
  setplot next

  * I loop alone at the limit's operating point, where g_mP is about 1.85 times that at 20 mA,
  * with the limit and V loops opened in AC
  alter Vinjl acmag = 0
  alter RBS ac = 1e12
  alter RCS ac = 1m
  alter RBV ac = 1e12
  alter RCV ac = 1m
  alter RBI ac = 1e12
  alter RCI ac = 1m
  alter RBR ac = 1e12
  alter RCR ac = 1m
  alter Vinji acmag = 1
  set ac_run = ilimit
  set op_check = "(v(sense) - v(vout) gt 0.25) and (v(sense) - v(vout) lt 0.35)"
  .include $ROOT/benches/lib/checked_ac.sp
  let til = -(v(hp)-v(vout))/v(gin)
  wrdata loop_ilimit.txt til

end
.endc
.end
