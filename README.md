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

The core is drawn, and every row of signoff/mast_quiet.toml simulates its extraction: Magic's netlist
of the layout with its parallel fingers merged by layout/merge_fingers.py, every wiring capacitance
kept. The other blocks are simulated from their schematics. No figure comes from the Python model,
which is not built. The corners are typical (tt, 3.0 V, 27 C), slow (ss, 2.7 V, -40 C) and fast (ff,
3.6 V, 125 C), and "worst" is the worst corner and condition of each row.

Every figure below comes from `signoff run` in a clean clone of commit 803b73d (.ci/run with an
empty HOME). That run ended with CI failing, because 5 of the 60 trim runs and the short bench's slow
run found no operating point on the shielded core's extraction. The trim row is now on
signoff/pending with its figures. The short bench now powers up from zero, and its figures come
from CI on commit 8ed4938, which read the same 61.2 and 61.4 mA at slow.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| PSR at 1 MHz, core alone (ldo_core.toml) | ≥ 40 dB | 58.6 dB | slow | extracted | met |
| PSR at 1 MHz, 20 mA, 1.8 V, 3.0 V in | ≥ 40 dB | 58.6 dB | slow | extracted | met |
| PSR at 10 kHz, same bench | ≥ 55 dB | 61.0 dB | fast | extracted | met |
| PSR at 1 MHz, stretch | ≥ 50 dB | 59.2 dB | typical | extracted | met |
| PSR at 1 MHz and 10 kHz at each corner's own input (own rows) | ≥ 40, ≥ 55 dB | 58.8, 63.4 dB | slow; typical | extracted | met |
| VFB against VIN at 1 MHz, VOUT held, 3.0 V and own input (own rows) | ≤ -80 dB | -83.8 dB | fast | extracted | met |
| V-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 61.1 deg | fast, 20 mA, 1.8 V | extracted | met |
| I-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 67.4 deg | fast, 20 mA, 1.8 V, 200 mOhm | extracted | met |
| V-loop and I-loop gain margins (own rows) | ≥ 10 dB | 20.8, 15.4 dB | slow 1.2 V; fast 1.8 V | extracted | met |
| loops at mid loads, phase and gain (own rows) | ≥ 45 deg, ≥ 10 dB | 55.4 deg, 23.3 dB | slow, 1 to 3 mA | extracted | met |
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
| error after trim, 30 samples a range | ±1.5% | -0.38% | typical | extracted | 5 runs voided, pending |
| error before trim, same samples (stretch) | | -3.35 to +3.47% | typical | extracted | printed |
| quiescent current, no load | ≤ 120 uA | 99.4 uA | typical | extracted | met |
| error with no load at 125 C | ±1.5% | +1.00% | fast, 1.2 V | extracted | met |
| whole circuit, error after step and trim | ±1.5% | -0.17% | typical | extracted | met |
| whole circuit, every corner | ±1.5% | -0.34% | slow | extracted | met |
| peak VOUT at power-up, either supply first (own row) | ≤ 1.32 V | 1.231 V | slow | extracted | met |
| largest gate voltage over power-up and a run at 3.6 V (own row) | ≤ 3.3 V | 3.600 V | VIN first, every corner | extracted | unmet, pending |
| the same while HOLD_B holds at 3.6 V (own row) | ≤ 3.3 V | 3.600 V | every corner | extracted | unmet, pending |
| output with IBIAS missing (own row) | ≤ 0.12 V | 0.5 mV | fast, 125 C | extracted | met |
| model against transistors, PSR at 1 MHz | ±3 dB | none | | | not built, pending |
| SAR bench, reset test, OpenROAD flow | | none | | | not built, pending |

The trim figures are the 60 printed by the bench, 5 of which came from its power-up fallback after
the first operating point failed, and which signoff therefore does not count.

The whole CI run took 1817 s on 8 cores on commit 803b73d, and 2144 s on commit 8ed4938, whose
short bench powers up from zero; that run ended with exit 0, ldo_core at SIGNOFF PASS and mast_quiet
at SIGNOFF OPEN with only rows of signoff/pending failing, and it is over the 30 minutes that CI aims
at. The bench times of signoff/mast_quiet.toml in the run on 8ed4938, from
`python3 doc/bench_times.py`, summed over each bench's runs:

| Bench | Runs | Run time, summed (min) | Longest run (min) |
|---|---|---|---|
| dropout | 2 | 9.9 | 9.2 |
| iq | 1 | 0.3 | 0.3 |
| junctions | 1 | 0.0 | 0.0 |
| leakage | 6 | 1.8 | 0.3 |
| limit_loop | 24 | 11.1 | 0.7 |
| load_step | 6 | 21.4 | 5.9 |
| loop | 60 | 16.9 | 0.6 |
| nobias | 3 | 0.5 | 0.2 |
| powerup | 6 | 31.3 | 5.3 |
| psr | 6 | 2.6 | 1.2 |
| second_state | 6 | 4.5 | 0.8 |
| short | 3 | 11.2 | 3.8 |
| sink_loop | 12 | 2.6 | 0.3 |
| startup | 6 | 0.9 | 0.2 |
| stress | 12 | 45.7 | 5.1 |
| system | 3 | 66.4 | 22.3 |
| trim | 60 | 75.2 | 3.5 |
| vclamp_step | 3 | 1.6 | 0.6 |
| vfb_coupling | 6 | 2.2 | 0.9 |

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

The plan's estimates beside the measured figures, all from the schematic at the typical corner, on the tree of commit 63e361b, before the current limiter, the capacitive divider and the extracted core. On the current tree the budget_iq bench's two regulators start 1% high with no load, where the follower is off, and the bench now stops without a budget when an output is not regulated, so this table is not refreshed yet.
Idle current comes from `signoff sim signoff/mast_quiet.toml budget_iq --corner typical` (no load,
1.8 V range, code 16, clock stopped), the loop figures from
`signoff sim signoff/mast_quiet.toml budget_core --corner typical --at iload=0.0001,0.02`, and the
monitor's thresholds from `signoff sim signoff/mast_quiet.toml supply_monitor_dc --corner typical`.

| Idle current | Plan (uA) | Measured (uA) |
|---|---|---|
| bias, with IBIAS | 10 | 10.55 (VIN pin) + 5.00 (IBIAS) |
| ota and R_EO | 21 | 17.81 |
| follower | 50 | 52.41 |
| iloop_gi and current limit | 7 | 10.58 |
| divider at 1.8 V | 3 | 2.88 (from VOUT, inside the pass current) |
| vclamp, supply_monitor, output_sink | 4 | 1.35 + 0.39 + 2.27 |
| level shifters, stopped comparator | < 1 | 0.001 |
| pass array and sense mirror | | 1.78 |
| total | 96 | 102.13 |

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
Verilog, KLayout, Magic and netgen, and the IHP SG13G2 kit under $PDK_ROOT. The design is at SIGNOFF
OPEN: what is not yet met or built is listed, with its figure and reason, in signoff/pending.

Run the whole regulator at the typical corner, which writes doc/system_typical.png:

    make typical

Run the tests (measurements, kit-rule counts, finger merge, stress reading, SAR model, generated divider):

    make test

Both commands build build/venv from the pinned requirements.txt first, and install Debian's
python3-venv where it is missing, so they work on a fresh machine. `make layout` draws the core into
build/gds/ldo_core.gds and writes its LVS schematic, `make extracted` writes the merged extraction
that the whole-regulator benches simulate, and `make all` builds the venv, the RTL, the layout and
the extraction. .ci/run calls `make all` and `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending.

`make crossings` runs the block benches at the crossings of the specification's ranges, outside CI,
with the configuration in crossings/. Its results are recorded in doc/crossings.md.

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block; divider.sp is written by divider_gen.py |
| layout/ | the core's klayout.db script, its LVS schematic writer, the finger merge of its extraction, and a wire-capacitance report |
| rtl/ | SAR (sar_trim.sv) and its d_cosim wrapper |
| benches/ | ngspice decks, post scripts, the trim command bench, block benches in blocks/ |
| python/mast_quiet/ | PSR, phase- and gain-margin, transient, stress and kit-rule measurements, SAR model, ngspice session |
| tests/ | pytest, inputs in tests/cases/ (GDS cases written by make_kit_rule_cases.py), fault patches in tests/faults/ |
| signoff/ | the two configurations, the locked limits, the pending list |
| crossings/ | configuration of the crossings run |
| doc/ | design review, failure notes, crossings, plot scripts and plots |
