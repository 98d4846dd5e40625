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

The core is drawn, and every row of signoff/mast_quiet.toml simulates its extraction: Magic's netlist
of the layout with its parallel fingers merged by layout/merge_fingers.py, every wiring capacitance
kept. The other blocks are simulated from their schematics. The corners are typical (tt, 3.0 V,
27 C), slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C), and "worst" is the worst corner and
condition of each row. Every figure below comes from `signoff run` in a clean clone of commit
633eb3a (.ci/run with an empty HOME), and equals that of the same run on d6be6c8, which had no model
bench yet. The CI run on 633eb3a ended with exit 0, ldo_core at SIGNOFF PASS and mast_quiet at
SIGNOFF OPEN with only rows of signoff/pending failing, and four of its five faults caught.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| PSR at 1 MHz, core alone (ldo_core.toml) | ≥ 40 dB | 58.6 dB | slow | extracted | met |
| PSR at 1 MHz, 20 mA, 1.8 V, 3.0 V in | ≥ 40 dB | 58.6 dB | slow | extracted | met |
| PSR at 10 kHz, same bench | ≥ 55 dB | 61.0 dB | fast | extracted | met |
| PSR at 1 MHz, stretch | ≥ 50 dB | 59.2 dB | typical | extracted | met |
| PSR at 1 MHz and 10 kHz at each corner's own input (own rows) | ≥ 40, ≥ 55 dB | 58.8, 63.4 dB | slow; typical | extracted | met |
| VFB against VIN at 1 MHz, VOUT held, 3.0 V and own input (own rows) | ≤ -80 dB | -83.8 dB | fast | extracted | met |
| model against transistors, PSR at 1 MHz | ±3 dB | -1.06 dB | typical | model | met |
| V-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 61.1 deg | fast, 20 mA, 1.8 V | extracted | met |
| I-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 67.4 deg | fast, 20 mA, 1.8 V, 200 mOhm | extracted | met |
| V-loop and I-loop gain margins (own rows) | ≥ 10 dB | 20.8, 15.4 dB | slow 1.2 V; fast 1.8 V | extracted | met |
| loops at mid loads, phase and gain (own rows) | ≥ 45 deg, ≥ 10 dB | 55.4 deg, 23.3 dB | slow, 1 to 3 mA | extracted | met |
| I loop at 55 mA, just below the limit (own rows) | ≥ 45 deg, ≥ 10 dB | 44.1 deg, 5.9 dB | fast 1.8 V; slow 1.8 V | extracted | unmet, pending |
| V loop at 55 mA (own rows) | ≥ 45 deg, ≥ 10 dB | 68.6 deg, 20.5 dB | 10 of 12 runs | extracted | 2 runs voided, pending |
| load-step undershoot, 0.1 to 20 mA in 1 us | ≤ 80 mV | 40.4 mV | fast, 10 mOhm | extracted | met |
| dropout at 20 mA | ≤ 300 mV | 260 mV | slow, -40 C | extracted | met |
| short of 0.2 Ohm from 10 mA, from 10 us on (own row) | ≤ 66 mA | 61.4 mA | slow | extracted | met |
| short, steady input current (own row) | ≤ 66 mA | 61.2 mA | slow | extracted | met |
| current-limit loop, phase and gain margin (own rows) | ≥ 45 deg, ≥ 10 dB | 41.2 deg, 6.1 dB | fast short; slow 80 mA | extracted | unmet, pending |
| I loop at the limit, phase and gain margin (own rows) | ≥ 45 deg, ≥ 10 dB | 85.6 deg, 24.8 dB | fast, 1.2 V | extracted | met |
| leakage sink loop and the whole no-load loop, phase and gain (own rows) | ≥ 45 deg, ≥ 10 dB | 88.7 deg, 51.5 dB | slow, 125 C, 1.2 V | extracted | met |
| VCL after a 20 nA step, lobe ratios (own rows) | ≤ 23.3% | 15.0%, 15.1% | slow, -40 C, 3.6 V | schematic | met |
| return from the second DC solutions (own row) | ±1.5% | -0.57% | fast | extracted | met |
| VCL, monitor rail and select rail start-up (own rows) | 5, 50, 200 us | 3.0, 17.2, 106 us | slow, 1 us ramp | schematic | met |
| error after trim, 30 samples a range | ±1.5% | -0.38% | typical | extracted | met |
| error before trim, same samples (stretch) | | -3.33 to +3.45% | typical | extracted | printed |
| quiescent current, no load | ≤ 120 uA | 99.6 uA | typical | extracted | met |
| error with no load at 125 C | ±1.5% | +1.00% | fast, 1.2 V | extracted | met |
| whole circuit, error after step and trim | ±1.5% | -0.17% | typical | extracted | met |
| whole circuit, every corner | ±1.5% | -0.34% | slow | extracted | met |
| peak VOUT at power-up, either supply first (own row) | ≤ 1.32 V | 1.231 V | slow | extracted | met |
| largest gate voltage over power-up and a run at 3.6 V (own row) | ≤ 3.3 V | 3.600 V | VIN first, every corner | extracted | unmet, pending |
| the same while HOLD_B holds at 3.6 V (own row) | ≤ 3.3 V | 3.600 V | every corner | extracted | unmet, pending |
| output with IBIAS missing (own row) | ≤ 0.12 V | 0.5 mV | fast, 125 C | extracted | met |
| SAR bench against its model, failures | 0 | 0 | | RTL in Icarus | met |
| SAR outputs unknown after reset | 0 | 0 | | RTL in Icarus | met |
| SAR slack, slow and fast libraries, 5% derate | ≥ 0 ns | 0.449, 0.186 ns | | OpenROAD | met |
| SAR routing violations | 0 | 0 | | OpenROAD | met |

The whole-circuit rows co-simulate the SAR as the stock flow's synthesised sg13g2_stdcell netlist,
55 cells, whose outputs reach the level shifters through the kit's sg13g2_inv_1. The model's PSR
from 10 Hz to 100 MHz (`make psr-curves`) lies within 1.14 dB of the extracted core at 1 MHz at
every corner, and its trim-yield sweep (`make yield`, doc/yield.md) gives 100.00% within ±1.5% in
both ranges.

The whole CI run took 1956 s on 8 cores on commit 633eb3a, over the 30 minutes that CI aims at,
while other simulations shared the machine (1608 s on d6be6c8, without the model bench and two of
the faults). The bench times of signoff/mast_quiet.toml in the run on 633eb3a, from
`python3 doc/bench_times.py`, summed over each bench's runs:

| Bench | Runs | Run time, summed (min) | Longest run (min) |
|---|---|---|---|
| dropout | 2 | 6.2 | 5.7 |
| flow | 1 | 1.5 | 1.5 |
| iq | 1 | 2.0 | 2.0 |
| junctions | 1 | 0.0 | 0.0 |
| leakage | 6 | 2.4 | 0.5 |
| limit_loop | 24 | 13.3 | 0.8 |
| load_step | 6 | 12.5 | 3.4 |
| loop | 72 | 23.3 | 2.2 |
| model | 1 | 1.6 | 1.6 |
| nobias | 3 | 0.7 | 0.3 |
| powerup | 6 | 26.2 | 4.5 |
| psr | 6 | 1.9 | 0.8 |
| sar | 1 | 0.0 | 0.0 |
| second_state | 6 | 3.6 | 0.7 |
| short | 3 | 8.3 | 2.9 |
| sink_loop | 12 | 2.0 | 0.3 |
| startup | 6 | 0.4 | 0.1 |
| stress | 12 | 40.3 | 3.7 |
| system | 3 | 58.5 | 19.5 |
| trim | 60 | 60.1 | 1.7 |
| vclamp_step | 3 | 0.8 | 0.3 |
| vfb_coupling | 6 | 2.3 | 0.8 |

The core's layout is one row of the kit's PCells under a Metal4 channel, 2207 um by 146 um
(0.322 mm²), with the pass array in the middle and the sense finger at its centre. VFB and VREF run
between VSS guards, and the bias lines VBP and VBN are shielded by VIN and VSS. The extracted
capacitance is 169 fF on E, 1.83 pF on G, of which 97 fF goes to VSS and 1.29 pF to VIN, and 164 fF
on SENSE, from `python3 layout/wire_caps.py`. The schematic's former estimates were 10 fF, 0.5 pF and
50 fF, and the schematic no longer carries them, because the rows now simulate the extraction.

![Layout of ldo_core](doc/ldo_core_layout.png)

The plot shows the typical system run of an earlier design, on the core's schematic: power-up in the 1.2 V range, 20 mA at
60 us, the step to 1.8 V at 100 us, and the SAR from 190 us.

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
python3-venv where it is missing, so they work on a fresh machine. `make layout` draws the core into
build/gds/ldo_core.gds and writes its LVS schematic, `make extracted` writes the merged extraction
that the whole-regulator benches simulate, and `make all` builds the venv, the RTL with its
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
| layout/ | the core's klayout.db script, its LVS schematic writer, the finger merge of its extraction, and a wire-capacitance report |
| rtl/ | SAR (sar_trim.sv) and its d_cosim wrapper |
| flow/ | the SAR's stock OpenROAD flow: configuration, constraints and the flow bench |
| benches/ | ngspice decks, post scripts, the trim and model command benches, block benches in blocks/, the SAR's cocotb bench and reset test in logic/ |
| python/mast_quiet/ | the regulator's model, PSR, phase- and gain-margin, transient, stress and kit-rule measurements, flow reports, SAR model, trim yield, ngspice session |
| tests/ | pytest, inputs in tests/cases/ (GDS cases written by make_kit_rule_cases.py), fault patches in tests/faults/ |
| signoff/ | the two configurations, the locked limits, the pending list |
| crossings/, datasheet/, yield/ | configurations of the runs outside CI |
| doc/ | datasheet, design review, failure notes, crossings, trim yield, plot scripts and plots |
