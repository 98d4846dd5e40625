# Design failures

One note a failure met while building mast-quiet, with its cause and fix. Figures are schematic
simulations at the corner named, run with `signoff sim`.

## Power-up stalled in the level shifters and the comparator latch

- Seen: `powerup` and `system` at typical (`signoff sim`, one bench at a time) stopped with "timestep too small" at VIN of 1.0 to 1.4 V,
  whichever supply came first. ngspice named node ibias every time, which was not the cause: with the
  level shifters replaced by ideal sources the run went through.
- Cause: before VLOGIC and a valid hold, both pull-downs of each level shifter are off, and the
  cross-coupled latch rises with VCL perfectly balanced (X and Y both near 0.3 V at VCL of 0.78 V). The
  comparator's NOR latch did the same. A balanced latch has no defined state, in silicon as in the
  simulator, so the trim code at power-up was not defined either.
- Fix: 37 fF cmim capacitors from X to VCL and from Y to VSS in each level shifter, and from QB to VCL
  and Q to VSS in the comparator, so every latch rises in a known state (outputs low) before the hold
  takes over. The benches' step is limited to 20 ns, since the remaining regeneration at the
  monitor's edge still stalled with longer steps. `powerup` then met powerup_peak at 1.218 V in both
  orders (`signoff sim signoff/mast_quiet.toml powerup --corner typical`).

## System run stalled at the load edge

- Seen: `system` at typical stopped at 60 us, the start of the 20 mA ramp
  (`signoff sim signoff/mast_quiet.toml system --corner typical`).
- Cause: with reltol=1e-4 alone, the current tolerance at the ramp's corner is too tight for the
  pass array's drain current; `load_step` had met the same.
- Fix: abstol=1e-10 in the bench, as in `load_step`. Nothing in the circuit changed.

## Current-limit loop near 20 degrees

- Seen: by the plan's own figures, its limiter overpowered the OTA at the gate node, giving a
  limit-loop crossover of 9 to 12 MHz against the gate pole near 4 MHz. This was worked by hand, not
  simulated.
- Cause: the limiter's transconductance had to beat the OTA's whole tail at E, about eight times G_I.
- Fix: the limiter steers the OTA's tail away instead (TSW, coarse and fine parts in `iloop_gi`),
  behind a 2.7 kHz low-pass that dominates the limit loop. The project's row phase_margin_limit holds
  it to 45 degrees with the limit in control.

## Unloaded output charged towards VIN with IBIAS missing

- Seen: by the plan, hot leakage of 3 to 14 uA at fast and 125 C with no IBIAS has no path but the
  600 kOhm divider.
- Cause: the output sink's detectors and the tap switches need IBIAS and VCL.
- Fix: HOLD_B also drives a pull-down from VOUT to VSS in `output_sink` (4 um, 14 uA leaves under
  20 mV), which needs neither. The project's row nobias_output checks it at 3.6 V and 125 C.

## Leakage threshold moved with rhigh

- Seen: the output sink's leakage threshold moved by 0.16 V between typical and fast at 125 C, in
  the block's own bench during the first build (that run is not kept).
- Cause: the rhigh reference resistor's temperature coefficient (-2300 ppm/K) against the NMOS
  tail's current.
- Fix: the reference resistor is rppd (+170 ppm/K), a 0.7 MOhm serpentine.

## SAR decisions with half a clock period to settle

- Seen: the comparator decides on the clock's rising edge and the SAR samples it on the falling edge,
  so each new code has only the clock's low half (10 us at 20 us a bit) to settle before the next
  decision.
- Cause: both edges were chosen for the logic's simplicity.
- Fix: none yet. With 10 us a bit the system run still trims within the limit at every corner
  (function_corners in `signoff run`), but the settling before each decision was not measured on its
  own. The SAR's full bench, which comes with the flow, must hold it.

## Current-loop transconductor over its budget

- Seen: `iloop_gi` draws 10.58 uA at typical, against 7 uA in the plan's budget
  (`signoff sim signoff/mast_quiet.toml budget_iq --corner typical`).
- Cause: the limiter's threshold string, its two steering pairs and the low-pass bias added branches
  that the plan had not counted.
- Fix: none needed for the rows: the idle current is 102.1 uA at typical, under the 120 uA limit
  (quiescent_current in `signoff run`). The budget
  table in the README gives the measured figure.

## Supply monitor browned out its own rail at the hold edge

- Seen: `powerup` and `system` at the fast corner stalled ("timestep too small") at the moment the
  VLOGIC detector released or asserted HOLD_L, with the level shifters already fixed.
- Cause: the monitor's rail VM is fed through 1.5 MOhm, so it carries about 1 uA, while its inverters
  (L of 0.4 to 1 um) drew tens of microamps while crossing. VM collapsed during each crossing and the
  detector chattered.
- Fix: every inverter after the detectors is a long pair (L = 10 um), so the crossing current stays
  under what XRM feeds. HOLD_L still reaches the shifters' hold gates in about 1 us. The thresholds
  stayed at 0.57 V (VLOGIC) and 0.1 uA (IBIAS) at typical (`supply_monitor_dc` block bench).

## Output sink put 3.37 V across three gates

- Seen: `stress` at typical, 3.6 V, 125 C and 20 mA gave 3.373 V gate to drain in output_sink, over
  the 3.3 V rating (`signoff sim signoff/mast_quiet.toml stress --corner typical`).
- Cause: the sink diode Y idles near VSS while the PMOS that feed it (XMPSW, XMPB) have their gates
  near VIN, and the overshoot switch XMN2 had its drain near VIN with its gate near VSS.
- Fix: a PMOS cascode (XMPC) between those PMOS and Y, and an NMOS cascode (XMN2C) above XMN2, both
  with their gates at VIN/2 from a 6 MOhm rhigh divider that needs no bias. The largest gate voltage
  fell to 3.04 V over all corners (`signoff run`, gate_stress).

## Trim search from fresh operating points

- Seen: in the first whole `signoff run` of this build, 47 of 60 trim runs at typical failed ("transient op failed") when an operating point was
  solved from scratch at each new code, and one sample reported -1.76%.
- Cause: every new code started the whole regulator from zero, and with the latches of the level
  shifters and the comparator the operating point often did not converge. A solution that ngspice
  reaches through its transient fallback can leave a latch unsettled.
- Fix: the trim bench now solves one operating point at code 16, started near regulation with the
  comparator's latch reset, and walks every code in one transient (code 16, then 0 to 31, 20 us
  each), checking that VOUT has settled to 0.1 mV at the end of each step. Where that operating
  point still fails, the same staircase follows a power-up from zero, with 20 ns steps while the
  supplies ramp. The SAR then steps through the settled outputs. The comparator offset comes from the
  comparator with its clamp and clock shifter in a deck of their own, with the same seed. Stopping and
  resuming one transient at each new code was tried first and stalled at the resume, and trim edges of
  100 ns stalled in the level shifters, so the staircase uses edges of 1 ns, as the logic's cells give.
  (The staircase was later replaced; see 'Trim bench walking every code'.)

## Load step's operating point at the slow corner

- Seen: `load_step` at slow with 200 mOhm ESR failed its operating point (first whole `signoff run`).
- Cause: the node set covered VOUT, E and G only, and Newton's iteration did not find the feedback
  node from there.
- Fix: the node set also gives VFB and VCL.

## Operating points that fail or land on a second solution

- Seen: after the supply monitor's change, `psr` and `dropout` at the slow corner failed their
  operating points in CI. Trying other ngspice options on copies of the CI decks (runs not kept) gave converged solutions
  at 1.855 V and 2.18 V on the 1.8 V range besides the right one at 1.796 V.
- Cause: the whole regulator has more than one DC solution (one of them with VFB 3% high, where the
  output sink trips), and Newton's path between them changes with any small change of the netlist.
- Fix: `psr` also sets VFB and VCL in its node set, `dropout` starts its operating point from gmin
  stepping (noopiter), and both benches now refuse an operating point more than 2% from the range
  instead of 5%, so the 3% solution cannot pass for regulation.


## Supply ripple on the tap-tree gates at low input

- Seen: `signoff sim signoff/mast_quiet.toml psr --corner slow --at vdd=2.7` gave 26.6 dB at 1 MHz and
  50.6 dB at 10 kHz. Below about 2.9 V in, VCL sits under its clamp level and carries the whole input
  ripple.
- Cause: six level shifters on VCL drive the gates of the divider's hv NMOS tap tree, and the gate
  capacitance of those switches couples VCL into VFB, about -21 dB at 1 MHz through the divider's
  133 kOhm. No sizing of the switches can bring that path near -80 dB, since one minimum switch already
  has 0.6 fF against the 0.12 fF that budget allows.
- Fix: the six select shifters (SEL18, TRIM0 to TRIM4) now run from VSEL, a rail of their own from
  select_filter, two sections of 1 MOhm rhigh and 10 pF cmim fed from VCL. A long diode-connected hv
  PMOS from VCL to VSEL keeps VSEL within one threshold of VCL while the filter charges at power-up,
  because with the selects low the tree is open and VFB floats. The clock shifter and the comparator
  stay on VCL. At 3.6 V and 125 C, leakage leaves VSEL 17 mV below VCL (`vfb_coupling --corner fast`).
  With a copy of psr.sp that sets VSEL in its node set, `psr --corner slow` gave 54.8 dB at 1 MHz and
  63.0 dB at 10 kHz at 2.7 V (54.8 and 61.2 dB at 3.0 V), and `psr --corner fast` gave 62.6 and
  65.3 dB at 3.6 V (63.7 and 61.2 dB at 3.0 V). `powerup --corner slow,fast` peaked at 1.231 V,
  `iq --corner typical` gave 102.1 uA, and `system --corner typical` ended with DONE at code 8 and +0.09%.
- Still open: the operating point. VSEL and the filter's middle node VF1 must be in a bench's node
  set, or the whole regulator falls back to a transient operating point with VSEL short of VCL and
  VOUT high. At typical the psr deck found no operating point even with both set, so typical has no
  PSR figure yet, and `vfb_coupling --corner slow` at 3.0 V still fails its operating point. The same
  run gave -61.6 dB when the deck went straight to gmin stepping, which in turn failed at typical.
- Still open: the OTA's input pair. `vfb_coupling` gave -60.5 dB at slow and 2.7 V, -63.3 dB at
  typical and -65.2 dB at fast. The slow deck with VSEL held by an ideal source gave -60.8 dB, so the
  filter has removed the tree's share, and with the gate of XM1 cut from VFB at 1 MHz it gave -88.8 dB.
  The rest comes through XM1's gate capacitance, most likely from supply ripple on the OTA's tail,
  and the vfb_coupling rows stay unmet until that path is fixed in the OTA.

## Cascode mirror biased from its own diode

- Seen: with the OTA's mirror made a low-voltage cascode, its gates biased by a PMOS diode on VIN at
  2.5 uA, `signoff sim signoff/mast_quiet.toml psr --corner typical,slow,fast` solved no operating
  point at slow (3.0 V in), and at typical the transient fallback landed at 1.8585 V, the solution
  where the output sink trips.
- Cause: the bias diode and the two cascode drains added three nodes that Newton's iteration had to
  find from no node set, and node sets on them (tried at D, DA and VPC) still failed at slow.
- Fix: a self-biased cascode mirror. A 60 kOhm rppd resistor in the diode branch sets the cascode
  gates 0.3 V under the mirror gates, with no bias branch. The same run then gave 55.0 dB at 1 MHz and
  63.7 dB at 10 kHz at typical, and 59.5 dB and 61.2 dB at fast, from the schematic.

## Shorter trim steps

- Seen: with 10 us a code instead of 20 us, `signoff sim signoff/mast_quiet.toml trim --corner
  typical --samples 2` failed three of four runs with "code 1 did not settle to 0.1 mV".
- Cause: the step from code 16 to code 0 and then 1 moves VOUT by 5% and 0.3%, and with the select
  shifters behind their RC rail it needs more than 5 us to settle within 0.1 mV.
- Fix: none. The step stays 20 us, and the trim bench's CPU time stays as it was (about 2.5 minutes
  a sample on a loaded machine). The same run with 20 us met trim_error at -0.23% to -0.18%.

## Trim bench walking every code

- Seen: the trim bench took about half of CI's CPU time (60 runs of about 120 s, each walking all 33
  codes). In a power-up sample of `signoff sim signoff/mast_quiet.toml trim --corner typical
  --samples 2`, code 16 read 1.18024 V at 100 us, while the same deck run on to 300 us settled at
  1.18516 V. VFB was still 2.5 mV below its settled level at 100 us, yet it drifted by less than
  0.1 mV in the last 5 us, so the settling check passed it. Jumps of several codes at a time, altered
  into DC sources while the transient paused, stalled at the resume ("timestep too small").
- Cause: the slow tail after a power-up is longer than the 40 us step and slower than the 5 us window
  can see. An altered DC source puts a step between two time points, with no breakpoint on it.
- Fix: the bench now runs one transient and pauses it at the end of each code step. At each pause the
  later levels of the trim sources' PWL waveforms are rewritten, and their edge times stay where the
  deck put them, so each edge is still a breakpoint. Only the codes that the SAR visits are simulated
  (code 16, then four or five more, 40 us each). Code 16 is held 150 us from the operating point, or
  200 us after a power-up, and judged over a 20 us window, and every step must also end with VFB
  within 12 mV of VREF, which refuses the second state (18 mV high). A first limit of 5 mV failed 8
  of the 60 runs in CI, where the OTA's offset with mismatch put VFB 6.2 to 6.6 mV below VREF. A power-up that stalls is tried once more with 0.2 us steps. The same four-run
  command met trim_error at -0.23% to +0.03%, with runs of about 40 s from an operating point and
  100 s after a power-up (schematic, typical).

## Current limit in a short

- Seen: `signoff sim signoff/mast_quiet.toml short --corner typical,slow,fast` (0.2 Ohm from 10 mA)
  gave a largest input current from 10 us after the short of 337 mA at slow and 389 mA at fast, and
  145 mA and 165 mA after 180 us. The typical run failed its operating point. The limit loop's
  own bench (`limit_loop`) gave a peak loop gain of 0.17 at typical, so the loop never reaches unity.
- Cause: the limiter only steers the OTA's tail away, behind a 2.7 kHz low-pass. With the tail gone,
  E rests where the mirror's balance and R_EO leave it instead of being pushed towards VIN, and the
  low-pass keeps the limiter out for the first tens of microseconds.
- Fix: an integrating limiter. Two degenerated pairs (NMOS for the upper output range, PMOS in its
  own well for a short, where LIN sits near 0.3 V) compare LIN with VOUT + 0.30 V, and their
  currents are summed onto LIM, which carries an integrating capacitor with a 100 kOhm zero near
  400 kHz. LIM drives a degenerated sink on the OTA mirror's diode node, which the mirror turns into a
  pull-up on E against the tail's 10 uA. A transconductor from the sense voltage straight into E was
  worked through first and rejected on paper. On the way:
  - a sink on FD, degenerated by 50 kOhm, gave 4 uA at most, because FD sits 0.21 V above VSS, and
    the short held 668 mA (typical);
  - without the zero, the short swung between 0 and 160 mA, since in a short G_I is off and the
    limit loop crosses above the OTA's output pole (-4.65 degrees on `limit_loop`);
  - 1 uA tails with 2.1 MOhm degeneration turned mirror length mismatch into a -61 mV offset and a
    42 mA limit, so the tails went to 0.25 uA with 4 um mirrors and a boost PMOS for the first
    microseconds;
  - the boost with its drain on LIM conducted backwards and held 201 mA, so its drain went to PB;
  - a 154 kOhm zero resistor left 9.3 dB of gain margin at slow, so it became 100 kOhm with 3.9 pF.
  On the extracted core, `signoff sim signoff/mast_quiet.toml short limit_loop --corner
  typical,slow,fast` holds 58.5 to 61.2 mA steady and 61.8 mA at most from 10 us after the short, and
  the I loop at the limit keeps 81.4 degrees and 18.1 dB. The limit loop itself is the next note.

## Limit loop on the extracted core

- Seen: the limit loop met 54.4 degrees and 13.5 dB on the schematic with its estimated wire loads,
  but `signoff sim signoff/mast_quiet.toml limit_loop --corner typical,slow,fast` on the extracted
  core gave 39.3 degrees (fast, 0.2 Ohm short) and 4.5 dB (slow, 80 mA, 1.8 V range).
- Cause: the extracted gate carries 1.7 pF (1.2 pF of it to VIN) against the schematic's 0.5 pF
  estimate, and E 147 fF against 10 fF, which moves the poles that the zero was placed against.
- Fix: none found in three attempts, so both rows stay on signoff/pending with the figures of the
  drawn limiter (100 kOhm, 3.9 pF). Each attempt was simulated with
  `signoff sim signoff/mast_quiet.toml limit_loop short --corner typical,slow,fast` on the extracted
  core.
  1. A 68 kOhm zero resistor in place of 100 kOhm gave 7.0 dB and 31.7 degrees, so a lower
     proportional gain alone costs phase in a short, where the zero gives the loop its phase.
  2. The pairs' degeneration resistors at 2.5 times their length (5.2 MOhm) lowered the loop gain by
     only 2 dB at 10 kHz and left it unchanged above 1 MHz, so the gain margin fell to 2.2 dB (slow,
     80 mA, 1.2 V range). Node gains printed from the same deck showed why: above about 250 kHz the
     resistors' capacitance to the substrate, not their value, sets the pairs' transconductance, so
     LIM moves 0.27 V per volt of sense swing at 1 MHz.
  3. The whole integrator scaled down instead, RZ divided and CL multiplied by the same factor so
     that RZ CL stays at 0.39 us. At 3.5 times (13.7 pF, in a copy of the extraction with the values
     edited) the limit loop met 53.5 degrees and 13.3 dB, but the integrator slewed so slowly that the
     slow-corner short still drew 334 mA 10 us after it closed. At 2.5 times (XRZ 40 kOhm, XCL
     9.8 pF, drawn and extracted) with a follower holding LIM at an idle floor near the sink's
     threshold and the fast-start device XMB three times wider, both limit rows and both short rows
     were met: 47.8 degrees (fast, 0.2 Ohm short, 200 mOhm ESR), 10.3 dB (slow, 80 mA, 1.8 V range)
     and 65.5 mA 10 us into the short (slow). The floor, however, left the limiter's pairs in their
     linear range at 20 mA, so the limiter became a second current loop: the loop bench read
     positive feedback at 0.01 Hz and PSR at 10 kHz fell to 42.8 dB (typical, 3.0 V), and to 50.6 dB
     with the floor set by a reference device ten times the sink's W/L. A still wider XMB overshoots
     at fast (68.3 mA at 4 um by 1 um without the floor, 74.8 mA at 2 um by 2 um with it), because
     LIM runs past its final value while the pass device is off and then slews back for 14 us.
     None of this was kept. Meeting both rows needs a limiter whose high-frequency transconductance
     is not set by resistor capacitance, for example a pair degenerated by a long-channel device
     rather than a serpentine, or a two-speed integrator that slews fast and settles slow.
  4. A hand-over from the PMOS pair to the NMOS pair. At 80 mA both pairs were alive (PSA 0.16 V
     under VIN at slow, 1.8 V range), so the limit loop had twice their gain, and in a scratch copy
     of the extraction with the PMOS pair off the gain margin there rose from 6.05 to 16.24 dB. Two
     PMOS devices (gates on VBN, drains on VSS, a tenth of P1's W/L) took both PMOS tails once LIN
     rose about 0.1 V above VBN, and XRX went to 263 kOhm, because the NMOS pair alone balanced
     11 mV above X. Drawn and extracted, the limit loop read 16.6 dB at slow and 80 mA, but 10.02 dB
     in a short at slow (12.1 dB before), because the new devices added 23 fF to PSA and PSB, and
     43.2 degrees (fast, 0.2 Ohm short). With XCL at 5.2 pF as well, the phase margin reached
     51.5 degrees, but the short drew 87.2 mA from 10 us on at slow. With VOUT near 0.7 V
     (`--at vrange=0.9 --at lshort=0`, an 11 Ohm load), where the hand-over is only partly done, the
     gain margin fell to 1.6 dB at slow against 4.0 dB before, and at 55 mA 7 of the 12 loop runs
     found no operating point. None of this was kept. The original itself has only 4.0, 8.9 and
     15.5 dB at slow, typical and fast with VOUT near 0.7 V, where no row looks (signoff/pending,
     limit_loop_mid_overload).

## Whole-regulator runs on the extracted core

- Seen: with ldo_core listed as a drawn cell in signoff/mast_quiet.toml, the first whole `signoff run`
  had spent 17 minutes on 8 cores before its trim runs started, each trim sample fell back from the
  operating point near regulation to the power-up from zero and ran past 7 minutes, and the load-step
  operating points at slow and typical failed over to the transient fallback. The run was stopped.
- Cause: Magic's extraction lists the pass array finger by finger, 1,000 devices of 11 um where the
  schematic has 20 devices of 50 fingers, along with 515 wiring capacitors, so every transient
  evaluates fifty times more pass devices.
- Fix: layout/merge_fingers.py merges the parallel fingers of Magic's netlist into devices with m=
  (1,131 devices to 84, every one of its 495 capacitors kept), and signoff/mast_quiet.toml simulates
  that netlist as ldo_core's extraction. On typical runs, powerup then took 320 s against 315 s on the
  schematic, system 221 s against 202 s and one trim sample 91 s against 75 s. The operating points
  stay fragile: merge variants that are identical at DC converged or not, and where Newton's search
  fails the transient fallback can land in the second state, which is why the whole-regulator benches
  check regulation before they measure. In the first `signoff sim signoff/mast_quiet.toml psr
  load_step --corner typical,slow,fast` on the extracted core, psr at slow and 3.0 V fell back to a
  transient operating point with VOUT at 0.55 V, and load_step at slow with 10 mOhm started at
  1.673 V. psr now retries its operating point from gmin stepping, and load_step does the same for its
  transient and steps the load at 100 us instead of 20 us, so that a start from the fallback has
  settled first. Both met their rows at every corner after that (CI on 614a9e8).

## Supply coupling into VFB on the extracted core

- Seen: CI on abe0e62 read vfb_coupling -62.9 dB at fast on the extracted core, where the schematic
  with the capacitive divider reads -85.1 dB.
- Cause: the VFB route's 25 fF to the OTA's tail node was worth 0.7 dB only. A copy of the fast run
  with every VFB and VREF wiring capacitor removed still read -65.1 dB. The bias line VBP ran 2 mm
  between FD and E, with 145 fF to FD and 45 fF to VSS, so it did not follow VIN at 1 MHz, and the
  tail source and the follower's pull-up carried the ripple into the input pair. With VBP's
  couplings moved to VIN the copy read -80.3 dB. Once VBP was shielded, VBN's 18 fF to VIN cost
  another 3.2 dB.
- Fix: in layout/ldo_core.py, VFB and VREF run between VSS guards over a VSS plate, VBP runs beside
  VIN under the Metal5 VIN sheet with a Metal3 VIN plate below it, and the VBP and VBN drops are
  shielded by VIN and VSS. `signoff sim signoff/mast_quiet.toml vfb_coupling --corner
  typical,slow,fast` then read -85.1, -84.9 and -83.8 dB, and `psr --corner slow` rose to 58.6 dB at
  1 MHz from 50.6 dB (extracted core).

## Core PSR bench's operating point at slow

- Seen: `signoff run signoff/ldo_core.toml` on the shielded layout gave psr_1mhz_core no value at
  slow. Gmin and source stepping failed and the transient fallback ended with the output
  unregulated.
- Cause: benches/core_psr.sp had its own node set and no retry, and the operating point of the
  previous layout solved by chance (the same netlist with its capacitor lines reversed failed too).
- Fix: the bench uses the shared node set near regulation and retries from gmin stepping when the
  first operating point misses regulation, as psr does. It then read 58.6 dB at slow.

## Clamp loop under-damped when idle and cold

- Seen: `signoff sim signoff/mast_quiet.toml vclamp_step --corner typical,slow,fast` (schematic,
  20 nA step on VCL, idle, 3.6 V, -40 C) read a second lobe of 24.6, 25.1 and 23.5% of the first,
  against 23.3% (a damping of 0.42, 45 degrees in a two-pole loop).
- Cause: the PG loop is a Miller two-stage. Idle, XMP0 carries little more than the stack current,
  so its pole on VCL's 15 pF sits close to the crossover that the mirror into PG and XCM set.
  Doubling XCD made it worse (29.8% at slow).
- Fix: XCM at 1 pF in place of 0.5 pF. The same command read 13.3 to 15.0% overshoot and 11.8 to
  15.1% ringing, and vclamp_startup at slow with a 1 us ramp rose from 1.2 to 3.0 us against 5 us.

## Start-up times read as negative

- Seen: in CI, vclamp_startup read -163 us and monitor_rail_startup -87 us for the 1 ms ramp.
- Cause: with a slow ramp, each rail reaches 95% of its level before VIN reaches its own, so the time
  after the ramp's end came out negative.
- Fix: a rail that is there before the ramp ends counts as 0 us. `signoff sim signoff/mast_quiet.toml
  startup --corner typical,slow,fast --at tramp=1e-6,1e-3` then gave 1.22 us, 17.2 us and 106 us as
  the largest VCL, monitor-rail and select-rail times (schematic, slow, 1 us ramp).

## Release from the second state stalled at the fast corner

- Seen: in CI, second_state at fast with VOUT held at 1.855 V stopped at 60.0006 us with "timestep
  too small" on the forcing source's branch.
- Cause: the bench's switch opened within 10 ns, a step in the current that it carried.
- Fix: the forcing conductance now falls to zero over 1 us. All six runs of `signoff sim
  signoff/mast_quiet.toml second_state --corner typical,slow,fast --at vstart=1.855,2.18` returned,
  with errors from -0.56% (fast) to -0.21% (slow) on the schematic.

## Coupling bench's operating point at typical

- Seen: in CI, vfb_coupling at typical gave no value ("Transient op failed").
- Cause: its node set still put VCL and the select rail at VIN - 0.1 V, above the clamp level.
- Fix: the same node set as the psr bench (VCL at its clamp level, the select rail left free). All
  runs then converged, and the rows are still missed (see signoff/pending).

## Quiescent current averaged on a falling output

- Seen: `signoff sim signoff/mast_quiet.toml iq --corner typical` read 51.0 uA with the operating
  point 3.9% high (1.870 V) and VOUT still at 1.819 V at 400 us, so the follower was off while the
  current was averaged.
- Cause: the bench had no node set, and with no load only the divider and the sink discharge the
  1 uF capacitor from a high start.
- Fix: the bench starts near regulation with the psr bench's node set, and fails unless VOUT is
  within 1% of the target at both ends of the averaging window. The same command then gave
  102.1 uA with VOUT at 1.8065 V (schematic).

## Supply coupling into VFB through the OTA's input

- Seen: `signoff sim signoff/mast_quiet.toml vfb_coupling --corner typical,slow,fast` read -60.5 dB
  (slow, 2.7 V) to -65.2 dB (fast) against the -80 dB budget, after the select filter had removed the
  tap tree's share.
- Cause: copies of the slow run with one change each (runs not kept) placed the path. With the OTA's
  VFB input driven through an ideal buffer the coupling fell to -80.8 dB, and with the output sink's
  input buffered it stayed at -61.0 dB. The OTA input pair's gate capacitance couples VIN's ripple
  into VFB, whose source impedance is the string's 130 kOhm.
- Fix: a capacitive divider at the string's ratio, 5 pF from VFB to VOUT and 10 pF from VFB to VSS,
  with 5 pF more to VOUT switched in on the 1.2 V range. The same command then read -87.0 dB to
  -85.1 dB (fast) on the schematic. Twice those capacitors read -93.0 dB to -91.1 dB, and `psr`,
  `loop` and `load_step` at every corner still met their rows with them, but an eight-code trim step
  on the 1.2 V range then settled within 0.1 mV only after 44 us (26 us without the divider), because
  a new tap must recharge the capacitors through the string, and the SAR leaves a code 10 us.

## Stress bench's operating point

- Seen: `signoff sim signoff/mast_quiet.toml stress --corner typical --at vdd=3.6 --at temp=-40 --at
  iload=0` stopped with "Transient op failed, timestep too small" (also in CI).
- Cause: the whole regulator's operating point at 3.6 V converged only through the transient fallback.
- Fix: the stress bench runs from zero with uic over a power-up in both orders and a run at 3.6 V
  with a load step, range and code changes and comparator clocks. Every MOS terminal node of the
  expanded listing is saved and read back from the rawfile, and a device that cannot be read fails
  the bench. It still stalls at fast, -40 C, bias first, at the last comparator clock edge, after
  edges of 10 ns on trim and range and 20 ns on the clock moved the earlier stalls.

## Leakage detector input at the range step

- Seen: 3.357 V from gate to drain on output_sink XME1 at fast, 125 C, bias first, 0.2 us after the
  1.2 to 1.8 V step, in the transient stress bench.
- Cause: E is pulled to 0.1 V while XME1's drain sits at VIN - 0.15 V.
- Fix: cascode XME1C with its gate at VIN, which gave 3.204 V. leakage_regulation still holds (0.69 to
  1.00%), as do nobias_output and powerup_peak, on the schematic.

## Pass array at VIN during a hold at 3.6 V

- Seen: gate_stress (VIN first) and hold_gate_stress read 3.600 V from gate to drain on the pass array
  at every corner. With IBIAS missing, 3.38 to 3.56 V also appear on the mirror devices fed from VBP and
  VBN.
- Cause: HOLD_B takes G to VIN while the output sink holds VOUT at VSS, and with no IBIAS, VBP sits at
  VIN and VBN at VSS.
- Fix: none kept after four attempts, so both rows stay on signoff/pending. Each was run with
  `signoff sim signoff/mast_quiet.toml stress --corner typical,slow,fast` on the extracted core.
  1. On a hold-only deck (not kept), a 0.1 uA fallback bias into IBIAS under HOLD_B brought every
     device but the pass array to 3.19 V at most, and a follower that sets G a diode below VIN in hold
     gave 3.256 V steady and 3.318 V after the ramp.
  2. A floor under VBN in bias (a diode stack fed from VIN through 4.6 MOhm, copied onto VBN by a
     unit NMOS that IBIAS turns off), G held at one pass finger's diode under VIN (XMH2's source on
     that diode), and XMNH widened to 200 um, so that it carries the array's 1 to 3 mA in the hold
     with VOUT under 70 mV. This gave 3.48 V (typical, 125 C, VIN first), because the follower's
     pull-up lifted G off the hold level as the bias came up.
  3. A switch that opens the follower's pull-up during the hold, the hold current drawn from HG so
     that it collapses with XMH2, and a 2 uA bleed on the follower's drain brought the pass array to
     3.14 V and the mirrors under 3.3 V, and the worst device to iloop_gi's XMN2 (3.3156 V typical,
     3.3335 V fast, 3.2831 V slow, 125 C, VIN first), whose drain NB is a PMOS diode within 0.27 V of
     VIN while its gate sits near VOUT. nobias read 0.061 V at typical.
  4. The same circuit left the operating points of other benches in other states: the iq bench
     settled with the comparator's latch balanced and read 222 uA (98.9 uA with the latch set by an
     initial condition), and ldo_core's core PSR bench at typical settled at VOUT 0.56 V with the
     limiter engaged, through the gmin-stepping retry and through a transient power-up of 400 us as
     well. Because that state was not shown to be a bench artefact rather than a state the circuit
     can hold, the change was not kept. The next attempt needs a cascode or a bleed on iloop_gi's
     diode loads for the hold, and a start-up check of the limiter's state beside the hold level.

## Stress bench stall at fast and -40 C

- Seen: CI on 614a9e8 gave gate_stress no figure at fast, -40 C, bias first, because the transient
  stopped at 63.8 us (timestep too small).
- Cause: with ngspice's default truncation-error control (trtol 7), the step ran at its 20 ns limit
  into a latch's regeneration (the select shifters near 1.7 V in, and a clock's falling edge at
  275 us), and Newton did not recover. A 10 ns step limit only moved the stall to 275 us.
- Fix: the stress deck sets trtol=1, and the same run then reached its end. Each stress run takes
  132 to 211 s on the loaded machine.

## Operating points on the shielded core

- Seen: in CI on 803b73d, the first with VFB and the bias lines shielded in the drawn core, 5 of the
  60 trim runs and the short bench at slow found no operating point (gmin stepping, source stepping
  and ngspice's transient fallback all failed), so signoff voided them.
- Cause: the whole regulator's operating point on the extracted core depends on Newton's path
  rather than on the circuit. In op-only copies of the trim decks, dropping the limiter's node set
  solved four of the five failing samples, but of the first 47 samples so tried two failed and 22
  settled away from regulation (some outputs near 0.7 V), and the short bench with the shared node
  set near regulation solved at slow but failed at typical. The extraction's 488 wiring
  capacitors change that path with every layout change.
- Fix: the short bench now powers up from zero (input and bias ramped over 50 us, the short at
  250 us), whose first operating point has every supply at zero. `signoff sim
  signoff/mast_quiet.toml short --corner slow,typical,fast` then read 61.2 mA steady and 61.4 mA
  from 10 us at slow, each run taking 2.7 min against 0.9 min. The trim bench is not mended: started
  from zero every time, its 60 runs would cost about two more hours of CPU time in CI, so trim_error
  is on signoff/pending with its figures. A start that does not depend on Newton's search near
  regulation and costs little was still needed.
- Fix of the trim bench: its first attempt now holds the same nodes near regulation with .ic instead
  of .nodeset, so ngspice solves the transient's first point with them held and then frees them.
  `signoff sim signoff/mast_quiet.toml trim --corner typical` then gave all 60 runs without a
  power-up from zero, errors after trim from -0.380 to +0.051%, in 53 CPU-minutes against 75. The
  five samples that had failed settled within 0.2 mV of what their power-ups had measured.

## No-load benches from a held start

- Seen: with the trim bench's held start copied into the shared start near regulation, the iq bench
  read 53.6 uA at typical with VOUT 1% high, 243.9 uA at the slow_cold_high crossing, and no first
  point at slow, and the load step at typical started 0.9% high (`signoff sim` of iq, budget_iq and
  load_step, and of iq on crossings/crossings.toml).
- Cause: three separate ones. E and G held at their 20 mA levels start the pass device at 20 mA,
  and with no load an output that starts high comes down through the divider alone (about 1 mV in
  200 us). VFB held with VOUT opens the loop for the first point. And with the comparator's clock
  stopped, its latch was solved balanced (both outputs at 1.33 V), which held for 1.2 ms and drew
  144 uA from VCL, so VCL sat 0.1 V low. Each held node that cured one corner broke another.
- Fix: the shared start near regulation keeps its node sets alone, so load_step and the
  small-signal benches are as before. The iq and budget_iq benches hold only the output and the
  comparator's latch (q low), start with a 1 mA bleed that ramps off from 100 to 700 us, so that the
  output reaches its no-load level from below, and average from 1.1 to 1.2 ms less the current into
  the output capacitor. iq then read 99.6, 96.4 and 90.5 uA at typical, slow and fast, and 100.2,
  87.9, 98.1 and 94.6 uA at the four crossings, ss_passives_bcs included, where the bench had no
  figure before (schematic blocks, extracted core). budget_iq prints again, 99.69 uA in its blocks
  against 99.69 uA for the whole regulator at typical.

## Loop bench at 55 mA

- Seen: `signoff sim signoff/mast_quiet.toml loop --corner typical --at iload=0.055` gave no value in
  three of four runs. The bench's op converged, but the V loop's ac run, which solves its own
  operating point, failed gmin and source stepping and the transient fallback.
- Cause: the gate's node set was the 20 mA level (VIN - 0.85 V) at every load, while at 55 mA G sits
  at VIN - 1.01 V with the limiter's integrator off its rest level.
- Fix: the gate's node set follows the load as a square-law pass device would (VIN - 0.61 V less
  0.24 V times the square root of the load over 20 mA). At typical, slow and fast, 10 of the 12 runs
  at 55 mA then gave values. At typical (200 mOhm, 1.2 V range) the bench's own op still fails, and
  at fast (10 mOhm, 1.8 V range) the I loop's ac run does (CI on 2382740), so the near-limit rows
  are on signoff/pending. The 60 runs of the
  loop rows gave the same figures as before.
- Also seen: the limiter does not act at 55 mA. LIM sits at 0.10 V (slow) and 0.16 V (fast) in the
  1.8 V range, and the limiter's fourth attempt (failure notes, 'Limit loop on the extracted core')
  and changes of XCL and XRX left the I loop at 49.33 deg and 5.86 dB (slow) and 44.1 deg (fast).
  The near-limit I-loop rows therefore come from the I loop's own gain at the higher g_mP.
- Also tried: the V loop's injection resistor RCV at 1 mOhm from the start, so that the bench's op
  and the V loop's ac run solve the same circuit. At 55 mA the typical run then solved (11 of 12),
  but the I loop's ac run at fast still failed, and of the 60 runs of the loop rows the fast run at
  20 mA, 1.2 V range and 10 mOhm lost its V-loop data. It was not kept.

## Dropout sweep at light load and cold

- Seen: the datasheet's dropout curve (`make datasheet`, dropout at slow with iload 1 mA, -40 C,
  1.8 V range, extracted core) printed no figure, because the DC sweep's first point at 3.0 V in had
  VOUT at 0.805 V. 5, 10 and 20 mA read 129, 186 and 260 mV.
- Cause: the sweep starts from gmin stepping, which found a second DC solution. It is not a state
  that holds: `signoff sim signoff/mast_quiet.toml second_state --corner slow --at vstart=0.805
  --at iload=0.001 --at vrange=1.8` started there and returned to -0.02% of the target.
- Fix: none yet. Setting the gate's node set for a 1 mA load (VIN - 0.64 V instead of VIN - 0.85 V)
  left the same first point, so it was not kept. The sweep needs a start at regulation, for example
  a transient to regulation whose end the sweep then starts from. The point stays on
  signoff/pending (dropout_light_load).

## Model low against the extracted core at 1 MHz

- Seen: the first model took its parameters from the schematic blocks, with the extraction's wiring
  placed on the block deck's nets, and `signoff sim signoff/mast_quiet.toml model --corner typical`
  read 51.99 dB at 1 MHz against 59.20 dB for the extracted regulator (-7.21 dB). From the schematic
  blocks alone it read 54.59 dB, within 0.3 dB of the schematic regulator (54.33 dB), so the model
  reproduced its own blocks and missed what the layout adds.
- Cause: two terms. The extracted pass instances carry 13.6 pF of gate capacitance where the
  schematic's ng=50 array carries 19.6 pF at the same g_m (0.152 S), because the kit adds its
  pre-layout estimate to the schematic only. And 66 fF of wiring runs from blocks' inner nodes to
  core nets outside their ports, 34 fF of it from the OTA mirror's and bias nodes to VOUT, which the
  block deck had left out. Removing just those 66 fF from the extracted core dropped it to 54.9 dB.
- Fix: the model bench rebuilds ota, follower, pass_array and iloop_gi from the extracted core's
  own devices, and reaches each such capacitor through an extra port of its block. Blocks from the
  extracted devices alone gave -4.85 dB, and with the extra ports the model reads 58.15 dB
  (-1.06 dB), and -1.14 and -0.55 dB at slow and fast (`make psr-curves`). The model still misses
  the transistors' rise between 10 and 300 kHz, where no row compares them (61.3 against 63.4 dB at
  10 kHz, typical).
- Also seen: the C_FI fault drawn as a 5.77 um wide capacitor stopped the extraction (SENSE and HP
  shorted), because the layout script cannot draw so narrow a cmim. The fault now draws C_FI as an
  18.25 um square, a tenth of the area, and rebuilds the layout.

## Loop gain read on a re-solved operating point

- Seen: in CI on 0106825, `loop` at fast (20 mA, 1.2 V range, 10 mOhm) read a V-loop phase margin
  of 180 degrees with a peak loop gain of 5.6e-5, against 1,574 or more in every other run. The
  bench's deck, run by hand at the same case with keepopinfo set (run not kept), showed the bench's op at
  VOUT 1.1933 V, while the V loop's ac run had solved its own operating point again and landed at
  VOUT -0.650 V with the gate at VIN, and read the same peak gain.
  `loop_post.py` read the loop that never reached unity gain as 180 degrees, which met the row.
- Cause: every ac analysis solves its operating point again from the node set, and the regulator has
  more than one DC solution. The bench checked regulation at its own op, not at the state that each
  ac run used, and its breaks were switched by their DC resistances, so each ac run also solved a
  slightly different DC circuit.
- Fix: the breaks are switched by their ac resistances alone, so every ac run solves the same DC
  circuit, and every ac run of `loop`, `sink_loop`, `psr`, `core_psr` and `vfb_coupling` goes through
  `benches/lib/checked_ac.sp`. It keeps the ac run's own operating point (option keepopinfo), checks
  VOUT there against 2% of the target (the sense voltage for the limit loop, and the sink current
  for `sink_loop`), retries once from source stepping, and otherwise stops the run. `loop_post.py`
  now fails a loop that should have gain and never reaches unity, and prints its peak gain.
- Result: `signoff sim signoff/mast_quiet.toml loop` (extracted core) gave values in all 24 runs at
  each of typical, slow and fast. The fast 20 mA, 1.2 V range, 10 mOhm case reads 66.81 degrees (peak
  gain 8448). At 200 mOhm the I loop's ac run first landed at VOUT -0.650 V through dynamic gmin
  stepping, and the retry from source stepping regulated at 1.1933 V (68.40 degrees), the only retry
  in the 72 runs. The two 55 mA runs that had no value now read 92.67 degrees on the V loop and
  55.97 on the I loop (typical, 1.2 V range, 200 mOhm) and 62.03 and 44.20 degrees (fast, 1.8 V
  range, 10 mOhm). `limit_loop` gave values in all 24 runs at the three corners. In a 0.2 Ohm short
  the I loop at the limit stays below unity gain (peak 0.0081 at fast to 0.0116 at slow), so
  `loop_post.py` lets that loop, like the I loop at light load, read 180 degrees above a floor of a
  tenth of its lowest peak.
- Not mended: `signoff sim signoff/mast_quiet.toml psr --corner typical,slow,fast --samples 8` still
  finds no regulated operating point in 4 of 24 runs (typical samples 1 and 8, slow sample 2, fast
  sample 4), the same count as before, and the other 20 read 57.40 to 60.43 dB at 1 MHz. In slow
  sample 2 the op in regulated_op.sp failed outright and passed its check, because the failed op
  left the check's flag undefined, and the ac run's own operating point failed too. The flag now
  starts at 0, so such an op stops the run there. In the other three, Newton, gmin stepping and source stepping fail, and ngspice's transient operating
  point, which runs for 10 us, ends with the limiter's integrator engaged: VOUT 0.584 V and TSW
  1.29 V (typical sample 1), 0.807 V and 1.17 V (typical sample 8), -0.379 V and 1.20 V (fast
  sample 4). Run by hand for 1 ms in 100 ns steps (`optran 1 1 1 100n 1m 0`), it regulated typical
  samples 1 and 8 at 1.804 and 1.808 V, and slow sample 2 only with Gear integration, while fast
  sample 4 stayed at VOUT -0.655 V with TSW at 3.07 V. As a third attempt in regulated_op.sp this
  gave typical sample 1 a figure (58.88 dB at 1 MHz), but typical sample 8's ac run then failed its
  own operating point, and fast sample 4 ran for over 15 minutes, so it was not kept. Whether fast
  sample 4's state holds in a real start-up into a 20 mA load is not known.

## Current-limit spread with mismatch

- Seen: `signoff sim signoff/mast_quiet.toml short --corner slow,fast --samples 8` on 0106825 gave
  a steady short current of 56.8 to 73.9 mA at slow (sigma 6.3 mA, 61.2 mA without mismatch), five
  of the eight samples above the 66 mA of short_steady, and 55.9 to 63.9 mA at fast (sigma 2.9 mA).
- Cause: `python3 yield/limit_spread.py slow 40 GROUP` holds VOUT at 12 mV and LIM at 0.8 V, sweeps
  the pass gate and finds the output current at which the limiter's net current into LIM changes
  sign (schematic, mismatch switched on in one device group at a time). With every device it gave a
  sigma of 9.4 mA. The summing mirrors XMS1 to XMS8 alone gave 8.6 mA, the PMOS tails 2.6 mA, the
  bias and XMX1 2.0 mA, the sense finger 0.8 mA, the PMOS pair 0.6 mA, and R_S with XRX and the pass
  array 0.1 mA each. The mirrors carry 0.25 uA in weak inversion, where 2.5 mV of threshold
  mismatch is about 10% of their current at -40 C. A current error flows through XRP and shifts the
  balance by the error times 0.26 V, which is close to the 0.30 V threshold itself, so the limit
  moves by about as many percent as the mirror.
- Attempts, none kept (the core keeps its earlier sizes, and short_steady_mismatch is on
  signoff/pending):
  1. The mirrors at four times their area (4 um by 8 um) left a sigma of 5.6 mA in the same script,
     and with the tails and XMX1 enlarged as well, 4.7 mA. Not drawn.
  2. 800 kOhm (PMOS) and 400 kOhm (NMOS) source resistors in the summing mirrors, drawn and
     extracted, gave the limit loop 28.2 degrees in a short at fast (41.2 before), because the
     degenerated mirrors put their poles near 1.5 MHz, though the gain margin at slow and 80 mA rose
     from 6.1 to 15.0 dB. NMOS resistors of 220 um (0.15 V) pushed the PMOS pair's drains to within
     a few tens of millivolts of saturation, and the NMOS mirrors alone then spread by 6.0 mA.
  3. The same resistors bypassed by 1.5 pF or 3 pF, the PMOS tails at 1.2 um by 12 um, XMX1 at
     1.6 um by 4 um and XRX at 566 um to bring the limit back to 60 mA (core 2613 um by 168 um). The
     script gave a sigma of 2.3 mA at slow (52.5 to 63.2 mA over 40 samples), 1.8 mA at fast and
     2.1 mA at typical; what remains is the mirrors (1.6 mA), the bias generator's NMOS pair XMN0 and
     XMN1 (1.7 mA), which every other block shares, and the sense finger (0.8 mA).
     `signoff sim signoff/mast_quiet.toml short --corner slow --samples 8` on the extracted core gave
     55.7 to 61.8 mA (sigma 1.87 mA), every sample within both short rows; without mismatch 58.6 and
     58.2 mA steady (slow, fast) and 62.5 mA at most from 10 us on (fast).
     `signoff sim signoff/mast_quiet.toml limit_loop --corner typical,slow,fast` gave 42.12 degrees
     (fast, 0.2 Ohm short) and 7.83 dB (slow, 80 mA, 1.2 V range), against 41.2 degrees and 6.1 dB
     before, and the I loop at the limit kept 93.7 degrees and 23.4 dB. It was not kept because the
     locked row psr_1mhz_core then had no value at slow, as below.
- Also seen: on the drawn change, `signoff run signoff/ldo_core.toml` passed DRC, LVS, extraction
  and the fault, but psr_1mhz_core gave no value at slow. Newton, gmin and source stepping failed,
  and the default 10 us transient after them ended once with the limiter engaged (LIM 1.03 V,
  VOUT 1.53 V), after which the retry from gmin stepping stopped with "timestep too small", and in
  a second run stopped with "timestep too small" itself. The same happened in copies of the run with
  the source resistors shorted and the old tail sizes, so the earlier layout had solved by chance.
  Tried in copies of the slow run: a 300 us transient as the retry (not reached, since the first
  operating point itself failed in the second run), and Newton followed directly by a 300 us
  transient (timestep too small, and the same in `signoff sim signoff/mast_quiet.toml psr --corner
  slow`). A 300 us transient alone, with node sets on the eight mirror sources (VIN - 0.1 V and
  0.05 V), reached 1.7968 V with LIM at 0.22 V. None of this was kept. The next attempt needs a
  core operating point that solves at slow with the degenerated mirrors before the change is drawn
  again.

## Operating points with the extracted divider

- Seen: in the clean-clone CI run on f79e0d2, the first with the divider simulated from its
  extraction, load_step at typical and 200 mOhm gave no value, because Newton's first step failed
  and ngspice's transient fallback then stopped with "timestep too small", an error that voids the
  run even though the gmin-stepping start that followed regulated. dropout at slow and -40 C ended
  its gmin stepping with the output out of regulation.
- Cause: the extraction leaves the DC circuit as it was but renames and reorders its nodes, and the
  whole regulator has more than one DC solution, so both starts had converged on the schematic by
  the path that Newton happened to take.
- Fix: load_step starts from gmin stepping at once, and dropout's start holds VFB, VCL and the
  limiter's integrator at rest as near_regulation.sp does. `signoff sim signoff/mast_quiet.toml
  load_step --corner typical,slow,fast` on 066ddea gave all six values (40.6 mV worst, fast), and
  `signoff sim signoff/mast_quiet.toml dropout --corner slow` gave 260 mV at -40 C.

## Gate-stress attempts given as text

- Seen: in the same CI run, signoff's spec check stopped with "File name too long" at gate_stress.
- Cause: out_of_reach lists the files that record the attempts, and the rows gave the attempts'
  texts instead. The change had not been through a whole `signoff run` before it landed.
- Fix: the four attempts are files under doc/attempts/, which both rows list, and the analysis is
  each row's reason.

## CI time with the extracted divider

- Seen: the clean-clone CI run on f79e0d2 took 2991 s, against 1432 s on 0106825, over the
  30-minute aim. Runs of system, trim, stress, powerup and short took about twice as long.
- Cause: the divider's extraction adds 6,098 capacitors and 496 floating resistor-body nodes to the
  schematic's 583 devices. A transient of the divider alone, 10 us at a 5 ns step, took 14.1 s
  extracted against 8.6 s from the schematic; ngspice's matrix load grew from 5.5 s to 8.3 s and
  its factor time doubled. Merging parallel capacitors (to 5,193) left the time as it was, and
  layout/merge_fingers.py gave nothing, since the divider has no parallel devices of note. Tying
  the floating body nodes away, only to time it, brought the run to 10.9 s, but that changes the
  extracted circuit and was not used.
- Not mended: CI stays over its aim. A faster path would be a divider with fewer, longer string
  units, which changes its layout and tap ratios, or an extraction of the resistor bodies that
  keeps their capacitance on the resistor's own terminals.
