# mast-quiet

mast-quiet is a 20 mA low-dropout regulator IP on IHP SG13G2 for the analog rail of an automotive
sensor interface. It gives 1.2 V or 1.8 V from a 2.7 to 3.6 V buck rail at -40 to 125 C, into an
external 1 uF capacitor with 10 to 200 mOhm ESR, and rejects the buck's 1 MHz ripple by at least
40 dB.

The core is a PMOS regulator with series feedback. A folded-cascode OTA, whose self-biased cascode
mirror is tied to VIN, drives a PMOS source follower and the gate of an sg13_hv PMOS pass array, so
the pass gate follows the supply. A 1:1000 sense device among the pass fingers carries a copy of the load current through
R_S = 5 kOhm. The sense voltage passes a 32 kHz high-pass and the transconductor G_I, which injects
current into the OTA output. This current loop raises the pass device's impedance to the supply at mid
frequency, where the voltage loop has run out of gain. An rhigh divider with two 32-tap ladders sets
the range and a 5-bit trim of ±5%, switched through level shifters. The six select shifters run from
VSEL, a rail filtered from the clamped rail VCL, because their outputs drive the tap-tree gates and
would otherwise couple VCL's ripple into VFB. A StrongARM comparator on VCL compares VOUT with a trim
target, and a SystemVerilog SAR sets the code.

```
 VIN ─┬───────────┬─────────────┬──────────────────────┐
      │      ┌────┴────┐   ┌────┴─────┐         ┌──────┴──────┐
 VFB ─┼─────▶│+  ota   │ E │ follower │ G       │ pass_array  │
VREF ─┼─────▶│-        ├──▶│ PMOS SF  ├────────▶│ + 1:1000    ├──┬── VOUT ──┬── 1 uF + ESR
      │      └────▲────┘   └──────────┘         │   sense     │  │          └── load
      │           │ G_I current, limiter        └──────┬──────┘  │
      │      ┌────┴────────────────────────┐    SENSE  │         │
      │      │ iloop_gi: R_S, high-pass,   │◀──────────┘         │
      │      │ G_I, current limit          │                     │
      │      └─────────────────────────────┘                     │
      │      ┌──────────────────────┐ VFB                        │
IBIAS ┼─────▶│ bias                 │◀── divider: rhigh ladders, ◀┤
      │      └──────────────────────┘    hv NMOS tap tree        │
      ├─────▶ vclamp ── VCL ──▶ 7 × level_shifter (SEL18, TRIM, CLK)
      ├─────▶ supply_monitor ── HOLD_L, HOLD_B                   │
      │       output_sink (overshoot, leakage, cut-off) ◀────────┘
      └─────▶ comparator on VCL (VOUT against VTARGET) ── CMP_OUT ──▶ sar_trim ──▶ TRIM[4:0], DONE
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | input from the buck |
| VSS | supply | 0 | ground |
| VOUT | output | 1.2 or 1.8 V | regulated output, 1 uF external |
| VREF | input | 0.6 V | reference |
| IBIAS | input | 5 uA into the pin | bias current |
| VLOGIC | supply | 1.08 to 1.32 V | logic rail of the trim inputs and CMP_OUT |
| SEL18 | input | VLOGIC | high selects 1.8 V |
| TRIM0 to TRIM4 | input | VLOGIC | trim code, 16 is nominal, a higher code gives a higher output |
| CMP_CLK | input | VLOGIC | comparator clock, one rising edge a decision |
| VTARGET | input | 1.2 or 1.8 V | trim target |
| CMP_OUT | output | VLOGIC | high when VOUT is above VTARGET at the last rising edge |

Without VLOGIC the regulator holds the 1.2 V range at code 16, and without IBIAS the pass gate is
taken to VIN and VOUT is pulled to VSS.

## Results

The datasheet, doc/datasheet.md, lists every figure with its limit, worst value, corner, source
(model, schematic or extracted layout) and the run that made it, with the noise estimates and the
curves. The table below summarises the same rows.

The core and the feedback divider are drawn, and every row of signoff/mast_quiet.toml simulates
both extractions: Magic's netlist of the core with its parallel fingers merged by
layout/merge_fingers.py, and the divider's netlist as Magic wrote it, every wiring capacitance
kept in both. The other blocks (bias, vclamp, supply_monitor, select_filter, level_shifter,
comparator and output_sink) are simulated from their schematics with estimated wire loads. The
Source column says "extracted" where a figure's bench contains the core and the divider from their
extractions. The corners are typical (tt, 3.0 V, 27 C), slow (ss, 2.7 V, -40 C) and fast (ff,
3.6 V, 125 C), and "worst" is the worst corner and condition of each row.

Unless a row says otherwise, every figure below comes from the run logs of `signoff run` in a clean
clone of commit f79e0d2 (.ci/run with an empty HOME). signoff/ldo_core.toml and
signoff/blocks.toml passed there. In signoff/mast_quiet.toml the check stopped on an error of the
configuration (gate_stress and hold_gate_stress gave their attempts as text, where signoff reads
files), after every bench had run, so the figures of the rows from gate_stress on are read from
the same run's values. Two runs gave no value in that CI run and their benches were mended since:
load_step at typical and 200 mOhm, whose first operating point stopped with an ngspice error, and
dropout at slow and -40 C, whose operating point missed regulation. Their figures come from
`signoff sim` on the mended benches, as the rows say. The previous figures, with the divider
simulated from its schematic, are from CI on 633eb3a and 0106825.

| Row | Limit | Worst | Where | Source | Previous | Status |
|---|---|---|---|---|---|---|
| PSR at 1 MHz, core alone (ldo_core.toml) | ≥ 40 dB | 58.6 dB | slow | extracted core | 58.6 dB | met |
| PSR at 1 MHz, 20 mA, 1.8 V, 3.0 V in | ≥ 40 dB | 58.6 dB | slow | extracted | 58.6 dB | met |
| PSR at 10 kHz, same bench | ≥ 55 dB | 61.0 dB | fast | extracted | 61.0 dB | met |
| PSR at 1 MHz, stretch | ≥ 50 dB | 59.2 dB | typical | extracted | 59.2 dB | met |
| PSR at 1 MHz and 10 kHz at each corner's own input (own rows) | ≥ 40, ≥ 55 dB | 58.8, 63.3 dB | slow; typical | extracted | 58.8, 63.4 dB | met |
| VFB against VIN at 1 MHz, VOUT held, own input and 3.0 V (own rows) | ≤ -80 dB | -83.9, -83.9 dB | fast | extracted | -83.8 dB | met |
| model against transistors, PSR at 1 MHz | ±3 dB | -1.07 dB | typical | model | -1.06 dB | met |
| V-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 60.6 deg | fast, 20 mA, 1.8 V | extracted | 61.1 deg | met |
| I-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 67.4 deg | fast, 20 mA, 1.8 V, 200 mOhm | extracted | 67.4 deg | met |
| V-loop and I-loop gain margins (own rows) | ≥ 10 dB | 20.9, 15.4 dB | slow 1.2 V; fast 1.8 V | extracted | 20.8, 15.4 dB | met |
| loops at mid loads, phase and gain (own rows) | ≥ 45 deg, ≥ 10 dB | 55.4 deg, 23.4 dB | slow, 1 to 3 mA | extracted | 55.4 deg, 23.3 dB | met |
| I loop at 55 mA, just below the limit (own rows) | ≥ 45 deg, ≥ 10 dB | 44.1 deg, 5.9 dB | fast 1.8 V; slow 1.8 V | extracted | 44.1 deg, 5.9 dB | unmet, pending |
| V loop at 55 mA (own rows) | ≥ 45 deg, ≥ 10 dB | 61.5 deg, 20.6 dB | fast 1.8 V; slow 1.2 V | extracted | 2 of 12 runs voided | met |
| load-step undershoot, 0.1 to 20 mA in 1 us | ≤ 80 mV | 40.6 mV | fast, 10 mOhm | extracted (`signoff sim ... load_step --corner typical,slow,fast` on 066ddea) | 40.4 mV | met |
| dropout at 20 mA | ≤ 300 mV | 260 mV | slow, -40 C | extracted (`signoff sim ... dropout --corner slow` on 066ddea) | 260 mV | met |
| short of 0.2 Ohm from 10 mA, from 10 us on (own row) | ≤ 66 mA | 61.4 mA | slow | extracted | 61.4 mA | met |
| short, steady input current (own row) | ≤ 66 mA | 61.2 mA | slow | extracted | 61.2 mA | met |
| short, steady, eight mismatch samples at slow (own row) | ≤ 66 mA | 74.3 mA (46.8 to 74.3 mA) | slow, sample 6 | extracted (CI on 3768f30) | 56.8 to 73.9 mA | unmet, pending |
| current-limit loop, phase and gain margin (own rows) | ≥ 45 deg, ≥ 10 dB | 41.2 deg, 6.1 dB | fast short; slow 80 mA | extracted | 41.2 deg, 6.1 dB | unmet, pending |
| I loop at the limit, phase and gain margin (own rows) | ≥ 45 deg, ≥ 10 dB | 85.1 deg, 24.8 dB | fast, 1.2 V | extracted | 85.6 deg, 24.8 dB | met |
| leakage sink loop and the whole no-load loop, phase and gain (own rows) | ≥ 45 deg, ≥ 10 dB | 88.7 deg, 51.6 dB | slow, 125 C, 1.2 V | extracted | 88.7 deg, 51.5 dB | met |
| VCL after a 20 nA step, lobe ratios (own rows) | ≤ 23.3% | 15.0%, 15.1% | slow, -40 C, 3.6 V | schematic | 15.0%, 15.1% | met |
| return from the second DC solutions (own row) | ±1.5% | -0.57% | fast | extracted | -0.57% | met |
| VCL, monitor rail and select rail start-up (own rows) | 5, 50, 200 us | 3.0, 17.2, 106.5 us | slow, 1 us ramp | schematic | 3.0, 17.2, 106 us | met |
| error after trim, 30 samples a range | ±1.5% | -0.37% | typical | extracted | -0.38% | met |
| error before trim, same samples (stretch) | | -2.56 to +2.69% | typical | extracted | -3.33 to +3.45% | printed |
| quiescent current, no load | ≤ 120 uA | 99.6 uA | typical | extracted | 99.6 uA | met |
| error with no load at 125 C | ±1.5% | +1.00% | fast, 1.2 V | extracted | +1.00% | met |
| whole circuit, error after step and trim | ±1.5% | -0.17% | typical | extracted | -0.17% | met |
| whole circuit, every corner | ±1.5% | -0.34% | slow | extracted | -0.34% | met |
| time that VOUT has stayed within half a trim step of its level at a SAR decision, smallest (own row); measured against the value each code settles to, it fails at fast | ≥ 1 us | 2.12 us | slow | extracted | 2.11 us, printed | met |
| peak VOUT at power-up, either supply first (own row) | ≤ 1.32 V | 1.236 V | slow | extracted | 1.231 V | met |
| largest gate voltage over power-up and a run at 3.6 V (own row) | ≤ 3.3 V | 3.600 V | VIN first, every corner | extracted | 3.600 V | out of reach, pending |
| the same while HOLD_B holds at 3.6 V (own row) | ≤ 3.3 V | 3.600 V | every corner | extracted | 3.600 V | out of reach, pending |
| output with IBIAS missing (own row) | ≤ 0.12 V | 0.5 mV | fast, 125 C | extracted | 0.5 mV | met |
| divider tap error, codes 0, 16 and 31, both ranges (blocks.toml) | ≤ 0.1% | 0.022% | slow | extracted divider | | met |
| SAR bench against its model, failures | 0 | 0 | | RTL in Icarus | 0 | met |
| SAR outputs unknown after reset | 0 | 0 | | RTL in Icarus | 0 | met |
| SAR slack, slow and fast libraries, 5% derate | ≥ 0 ns | 0.449, 0.186 ns | | OpenROAD | 0.449, 0.186 ns | met |
| SAR routing violations | 0 | 0 | | OpenROAD | 0 | met |

The whole-circuit rows co-simulate the SAR as the stock flow's synthesised sg13g2_stdcell netlist,
55 cells, whose outputs reach the level shifters through the kit's sg13g2_inv_1. The model's PSR
from 10 Hz to 100 MHz (`make psr-curves`) lies within 1.14 dB of the extracted core at 1 MHz at
every corner (run on 0106825, divider from its schematic), and its trim-yield sweep (`make yield`,
doc/yield.md) gives 100.00% within ±1.5% in both ranges.

The divider's extraction makes every whole-regulator transient about twice as long, so CI now
misses its 30-minute aim. The clean-clone CI run on 3768f30, the last code commit, ended with exit 0
in 3067 s, with blocks and ldo_core at SIGNOFF PASS and mast_quiet at SIGNOFF OPEN (spec 50 of 57,
faults 4 of 5, every failing item on signoff/pending). The run on f79e0d2 took 2991 s on 8 cores:
signoff/blocks.toml 29 s and signoff/ldo_core.toml 347 s on one core, beside
signoff/mast_quiet.toml, 2941 s on the other seven. The earlier run on 0106825, with the divider's
schematic, took 1432 s. Merging parallel devices does not help here, because the divider has none
that matter: its cost is the 6,098 capacitors and 496 resistor-body nodes of its extraction (an
ngspice run of the divider alone takes 14.1 s against 8.6 s for its schematic). The bench times of
signoff/mast_quiet.toml in the run on f79e0d2, from `python3 doc/bench_times.py`, summed over each
bench's runs:

| Bench | Runs | Run time, summed (min) | Longest run (min) |
|---|---|---|---|
| dropout | 2 | 6.2 | 5.2 |
| flow | 1 | 0.8 | 0.8 |
| iq | 1 | 1.6 | 1.6 |
| junctions | 1 | 0.0 | 0.0 |
| leakage | 6 | 3.0 | 0.6 |
| limit_loop | 24 | 5.2 | 0.6 |
| load_step | 6 | 20.2 | 7.2 |
| loop | 72 | 20.8 | 0.4 |
| model | 1 | 1.9 | 1.9 |
| nobias | 3 | 1.0 | 0.4 |
| powerup | 6 | 32.9 | 5.7 |
| psr | 6 | 2.6 | 0.5 |
| sar | 1 | 0.0 | 0.0 |
| second_state | 6 | 7.2 | 1.3 |
| short | 3 | 17.0 | 5.8 |
| sink_loop | 12 | 3.3 | 0.3 |
| startup | 6 | 0.5 | 0.1 |
| stress | 12 | 67.5 | 6.4 |
| system | 3 | 85.0 | 28.4 |
| trim | 60 | 99.9 | 2.7 |
| vclamp_step | 3 | 1.0 | 0.3 |
| vfb_coupling | 6 | 3.6 | 0.8 |
The core's layout is one row of the kit's PCells under a Metal4 channel, 2207 um by 146 um
(0.322 mm²), with the pass array in the middle and the sense finger at its centre. VFB and VREF run
between VSS guards, and the bias lines VBP and VBN are shielded by VIN and VSS. The extracted
capacitance is 169 fF on E, 1.83 pF on G, of which 97 fF goes to VSS and 1.29 pF to VIN, and 164 fF
on SENSE, from `python3 layout/wire_caps.py`. The schematic's former estimates were 10 fF, 0.5 pF and
50 fF, and the schematic no longer carries them, because the rows now simulate the extraction.

![Layout of ldo_core](doc/ldo_core_layout.png)

The core's drawn area is 321,660 um² (from signoff's LVS), ten times the 32,000 um² that the floor
of the drawn regulator gives it, so the core must be redrawn more compactly before the regulator is
assembled.

The divider is drawn by layout/divider.py in 351.4 um by 42.0 um, 14,771 um² against its budget of
16,000 um², with every device under its eight 2.5 pF cmim units, which stand in common-centroid
order (doc/divider_layout.md has its floor, ports and hand calculations). signoff/blocks.toml gives
it zero DRC errors, an LVS match (583 devices and 15 ports) and a largest tap error of 0.022%
(slow) against 0.1% (CI on f79e0d2), and its fault, one capacitor unit with a floating lower plate, is caught by
LVS. That configuration took 29 s on one core in the clean-clone CI run on f79e0d2. The extraction carries 103.5 fF of wiring on VFB,
79.0 fF of it to VSS, 10.2 fF to VOUT, 0.55 fF to the select lines and none to VIN or VCL, from
`python3 layout/wire_caps.py build/extracted/divider.spice`. The schematic carried no wire load on
VFB. The string's bottom, the lower capacitor plates and VFB's guards return on a VSS line of their
own, 7.3 Ohm from the pin to the string's bottom by hand, which the top must join to the substrate
VSS only at the pin.

![Layout of the divider](doc/divider_layout.png)

The plot shows the typical system run from `make typical` on commit 066ddea, with the core and the
divider simulated from their extractions: power-up in the 1.2 V range, 20 mA at 60 us, the step to
1.8 V at 100 us, and the SAR from 190 us, which ends at code 7 with the output 0.17% low. The
command took 504 s with the project already built.

![System run at the typical corner](doc/system_typical.png)

## Budgets

The plan's estimates beside the measured figures, at the typical corner. Idle current comes from
`signoff sim signoff/mast_quiet.toml budget_iq --corner typical` on the circuits of d6be6c8 (no load,
1.8 V range, code 16, clock stopped), which splits the regulator into its schematic blocks beside
the whole regulator with its extracted core. The loop figures come from
`signoff sim signoff/mast_quiet.toml budget_core --corner typical --at iload=0.0001,0.02` and the
monitor's thresholds from `signoff sim signoff/mast_quiet.toml supply_monitor_dc --corner typical`,
both on the schematic of commit 63e361b, before the current limiter, the capacitive divider and the
extracted core.

| Idle current | Plan (uA) | Measured (uA) |
|---|---|---|
| bias, with IBIAS | 10 | 10.55 (VIN pin) + 5.00 (IBIAS) |
| ota and R_EO | 21 | 17.80 |
| follower | 50 | 52.55 |
| iloop_gi and current limit | 7 | 7.90 |
| divider at 1.8 V | 3 | 2.88 (from VOUT, inside the pass current) |
| vclamp, supply_monitor, output_sink | 4 | 1.35 + 0.38 + 2.27 |
| level shifters, stopped comparator | < 1 | 0.001 |
| pass array and sense mirror | | 2.95 |
| total | 96 | 100.76, against 100.75 for the whole regulator |

The pass current still carries about 1 uA into the output capacitor as the output creeps to its
level, which the iq bench subtracts (99.6 uA).

The plan's total leaves out the 5 uA of IBIAS itself. The OTA reads low and iloop_gi high, since G_I's
outputs supply part of the folding current.

| Loop quantity | Plan | 0.1 mA | 20 mA |
|---|---|---|---|
| pass g_mP | 2.5 mS, 0.2 S | 2.54 mS | 0.152 S |
| OTA G_E | 100 uS | 53.4 uS | 53.3 uS |
| R_EO (everything at E) | 2.5 MOhm | 2.37 MOhm | 2.37 MOhm |
| C_E | 0.25 pF | 0.272 pF | 0.270 pF |
| p_E | 250 kHz | 251 kHz | 254 kHz |
| gate pole p_BO | ≥ 4 MHz | 7.04 MHz | 4.41 MHz |
| sense gain g_mP R_S / N | 0.0125, 1 | 0.0127 | 0.758 |
| G_I, net at E | 3 to 5 uS | 3.89 uS | 3.88 uS |

G_E is half the plan's, and the sense gain at 20 mA is 0.76 rather than 1, so the V loop crosses lower
than planned. Both loops still keep 61 degrees or more at every corner.

| Threshold or level | Plan | Measured |
|---|---|---|
| VLOGIC detector, falling and rising | half of VLOGIC at slow | 0.567 V, 0.577 V |
| IBIAS detector, falling and rising | | 0.094 uA, 0.105 uA |
| monitor rail, monitor current | | 2.36 V, 0.38 uA |
| leakage at fast, 125 C, no load | 3 to 14 uA | regulated within +0.96% (leakage row) |

## Using it

You need `signoff`, the project's sign-off command, which the project uses as installed and does not
change. Only a run whose last line is SIGNOFF PASS is signed off. You also need ngspice 45, Icarus
Verilog, KLayout, Magic and netgen, Yosys and OpenROAD with the stock OpenROAD flow under $FLOW_HOME
(default /opt/orfs/flow), and the IHP SG13G2 kit under $PDK_ROOT. cocotb comes with the venv. The design is at SIGNOFF
OPEN: what is not yet met or built is listed, with its figure and reason, in signoff/pending.

Run the whole regulator at the typical corner, which writes doc/system_typical.png:

    make typical

Run the tests (measurements, kit-rule counts, finger merge, stress reading, SAR model and bench, flow reports, the regulator's model, trim yield, datasheet plots, generated divider):

    make test

Both commands build build/venv from the pinned requirements.txt first, and install Debian's
python3-venv where it is missing, so they work on a fresh machine. `make layout` draws the core and the divider into
build/gds/ and writes the core's LVS schematic, `make extracted` writes the core's merged extraction
and the divider's extraction that the whole-regulator benches simulate, and `make all` builds the venv, the RTL with its
synthesised netlist, the layout and the extraction. `make flow` runs the SAR through the stock
OpenROAD flow as the flow bench does. .ci/run calls `make all` and `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending.

These targets run outside CI and record their results:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | the block benches at the crossings of the specification's ranges (crossings/) | doc/crossings.md |
| `make datasheet SIGNOFF_SPEC=FOLDER` | the noise and curve benches (datasheet/), then the datasheet's plots from a whole run's spec folder | doc/datasheet.md, doc/datasheet/ |
| `make psr-curves` | the model bench at three corners, model against the extracted core | doc/psr_curves.png |
| `make yield` | the trim-yield sweep on the model, spreads from sampled block runs (yield/) | doc/yield.md, doc/yield_errors.png |

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block; divider.sp is written by divider_gen.py |
| layout/ | the core's and the divider's klayout.db scripts with their shared PCell module (kit.py), the core's LVS schematic writer, the finger merge of its extraction, and a wire-capacitance report |
| rtl/ | SAR (sar_trim.sv) and its d_cosim wrapper |
| flow/ | the SAR's stock OpenROAD flow: configuration, constraints and the flow bench |
| benches/ | ngspice decks, post scripts, the trim and model command benches, block benches in blocks/, the SAR's cocotb bench and reset test in logic/ |
| python/mast_quiet/ | the regulator's model, PSR, phase- and gain-margin, transient, stress and kit-rule measurements, flow reports, SAR model, trim yield, ngspice session |
| tests/ | pytest, inputs in tests/cases/ (GDS cases written by make_kit_rule_cases.py), fault patches in tests/faults/ |
| signoff/ | the configurations (mast_quiet, ldo_core, and blocks for the drawn leaves), the locked limits, the pending list |
| crossings/, datasheet/, yield/ | configurations of the runs outside CI |
| doc/ | datasheet, design review, failure notes and attempt records (attempts/), crossings, trim yield, the divider's layout notes, plot scripts and plots |
