* Core blocks for the model's parameters
* benches/model.py includes this body after the run's header, the netlist and the blocks' schematics.
* The loops are closed for DC through the break inductors, so every block sits at its regulating
* point, and each AC run drives one block while its neighbours are held.
.param vselect={min(vdd - 0.15, 3.0)} range_high={vrange > 1.5 ? 1 : 0}
.param lbreak=1e12 cbreak=1e6

* supplies and references
* VIN is driven without the board's source resistance, so that every other run holds it still.
Vsup vin 0 dc {vdd} ac 0
Vclean vclean 0 3.0
Ibias vclean ibias 5u
Rbias_source ibias vclean 1g
Vr vr0 0 0.6
Rr vr0 vref 1k
Vhold hold 0 0
Vrange range 0 {vrange}

* core from its leaf blocks, with meters on the pass drain and the sense drain
XB vin 0 ibias vbn vbnc vbp vbpc bias
XOTA vin 0 inp vref e vbn vbp vbpc tail tsw fe fd ota
XFOL vin 0 e g hold vbp follower
XPASS vin g pass_drain sense_drain pass_array
Vmeter_pass pass_drain vout 0
Vmeter_sense sense_drain sense 0
XGI vin 0 vout sense hp gin gref sense vout fe fd tail tsw vbn vbp iloop_gi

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

* loop breaks
* VFB to the OTA input and HP to the G_I input pass DC through the inductors. In AC the inputs are
* held, or driven, through the capacitors, and RBI joins HP to GIN where the high-pass is measured.
LBV vfb inp {lbreak}
CBV inp injv {cbreak}
Vinjv injv 0 dc 0 ac 0
LBI hp gin {lbreak}
RBI hp gin 1e12
CBI inji ci {cbreak}
RCI ci gin 1m
Vinji inji 0 dc 0 ac 0
LBR vout gref {lbreak}
CBR gref 0 {cbreak}

* holds and drives, each switched by its resistor between 1 mOhm and 1 TOhm
* The switch resistor sits on the node's side, so the large capacitor leaves the node's own
* capacitance alone while the hold is off.
Iprobe_e 0 e dc 0 ac 0
Rhold_e e hold_e 1e12
Chold_e hold_e meter_e {cbreak}
Vmeter_e meter_e 0 0
Rhold_g g hold_g 1e12
Chold_g hold_g drive_g {cbreak}
Vdrive_g drive_g 0 dc 0 ac 0
Rhold_out vout hold_out 1m
Chold_out hold_out drive_out {cbreak}
Vdrive_out drive_out 0 dc 0 ac 0
Iprobe_hp 0 hp dc 0 ac 0

* start near regulation
.nodeset v(vout)={vrange} v(e)={vdd-1.6} v(g)={vdd-0.85} v(tsw)=0

.control
set num_threads=1
set wr_singlescale

* check regulation
op
let regulated = abs(v(vout) / v(range) - 1) lt 0.02
if regulated eq 0
  echo "model_blocks: operating point missed, retrying from gmin stepping"
  option noopiter
  op
  let regulated = abs(v(vout) / v(range) - 1) lt 0.02
end
if regulated eq 0
  echo "model_blocks: output not regulated at the operating point"
  quit 1
end
let beta_dc = v(vfb) / v(vout)
let vout_dc = v(vout)
let ipass_dc = i(vmeter_pass)
let isense_dc = i(vmeter_sense)
echo "model_blocks: operating point vout $&vout_dc"
echo "model_blocks: operating point ipass $&ipass_dc"
echo "model_blocks: operating point isense $&isense_dc"
echo "model_blocks: operating point beta $&beta_dc"

* E driven by a current, VOUT held
alter Iprobe_e acmag = 1
ac dec 20 10 100meg
let z_e = v(e)
let a_f = v(g) / v(e)
wrdata z_e.txt z_e
wrdata a_f.txt a_f
alter Iprobe_e acmag = 0

* supply driven, E and G free
alter Vsup acmag = 1
ac dec 20 10 100meg
let h_ev = v(e) / v(vin)
let h_gv = v(g) / v(vin)
let y_open = i(vmeter_pass) / v(vin)
wrdata h_ev.txt h_ev
wrdata h_gv.txt h_gv
wrdata y_open.txt y_open

* supply driven, E held
alter Rhold_e = 1m
ac dec 20 10 100meg
let b_f = v(g) / v(vin)
wrdata b_f.txt b_f

* supply driven, E and G held
alter Rhold_g = 1m
ac dec 20 10 100meg
let y_pass_vin = i(vmeter_pass) / v(vin)
let y_sense_vin = i(vmeter_sense) / v(vin)
wrdata y_pass_vin.txt y_pass_vin
wrdata y_sense_vin.txt y_sense_vin
alter Vsup acmag = 0

* gate driven, E held, HP joined to the G_I input
alter Vdrive_g acmag = 1
alter RBI = 1m
alter RCI = 1e12
ac dec 20 10 100meg
let y_pass_g = i(vmeter_pass) / v(g)
let y_sense_g = i(vmeter_sense) / v(g)
let r_sense = (v(sense) - v(vout)) / i(vmeter_sense)
let high_pass = (v(hp) - v(vout)) / (v(sense) - v(vout))
wrdata y_pass_g.txt y_pass_g
wrdata y_sense_g.txt y_sense_g
wrdata r_sense.txt r_sense
wrdata high_pass.txt high_pass
alter Vdrive_g acmag = 0

* high-pass node driven by a current, gate held
alter Iprobe_hp acmag = 1
ac dec 20 10 100meg
let z_hp = v(hp) - v(vout)
wrdata z_hp.txt z_hp
alter Iprobe_hp acmag = 0
alter RBI = 1e12
alter RCI = 1m

* G_I input driven, E and G held
alter Vinji acmag = 1
ac dec 20 10 100meg
let g_i = i(vmeter_e) / (v(gin) - v(gref))
wrdata g_i.txt g_i
alter Vinji acmag = 0

* OTA input driven, E held
alter Rhold_g = 1e12
alter Vinjv acmag = 1
ac dec 20 10 100meg
let g_e = i(vmeter_e) / v(inp)
wrdata g_e.txt g_e
alter Vinjv acmag = 0

* output driven, E and G held: divider and pass drain
alter Rhold_g = 1m
alter Vdrive_out acmag = 1
ac dec 20 10 100meg
let beta_ac = v(vfb) / v(vout)
let y_pass_out = i(vmeter_pass) / v(vout)
wrdata beta_ac.txt beta_ac
wrdata y_pass_out.txt y_pass_out
quit 0
.endc
.end
