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

Every figure below comes from the schematic (transistor netlists with estimated wire loads and the
kit's junction areas). Nothing is drawn or extracted yet, so no figure comes from a layout, and the
Python model is not built. The run is the whole sign-off, `signoff run signoff/mast_quiet.toml`, as
.ci/run calls it on a clean clone, and "worst" is the worst corner and condition of each row. The
corners are typical (tt, 3.0 V, 27 C), slow (ss, 2.7 V, -40 C) and fast (ff, 3.6 V, 125 C). The trim
row is 30 mismatch samples a range at typical.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| PSR at 1 MHz, 20 mA, 1.8 V | ≥ 40 dB | 47.8 dB | slow | met, schematic |
| PSR at 10 kHz, same bench | ≥ 55 dB | 58.6 dB | slow | met, schematic |
| PSR at 1 MHz, stretch | ≥ 50 dB | 50.8 dB | typical | met, schematic |
| V-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 61.5 deg | fast, 20 mA, 1.8 V, 10 mOhm | met, schematic |
| I-loop phase margin, 0.1 and 20 mA | ≥ 45 deg | 63.2 deg | fast, 20 mA, 1.8 V, 200 mOhm | met, schematic |
| V-loop phase margin, 0.3 to 3 mA (own row) | ≥ 45 deg | 61.6 deg | slow, 1 mA, 1.2 V | met, schematic |
| I-loop phase margin, 0.3 to 3 mA (own row) | ≥ 45 deg | 110.7 deg | slow, 3 mA, 1.8 V | met, schematic |
| current-limit loop phase margin (own row) | ≥ 45 deg | 79.5 deg | fast, 1.8 V | met, schematic |
| load-step undershoot, 0.1 to 20 mA in 1 us | ≤ 80 mV | 39.7 mV | fast, 10 mOhm | met, schematic |
| dropout at 20 mA | ≤ 300 mV | 261 mV | slow, -40 C | met, schematic |
| error after trim, 30 samples a range | ±1.5% | -0.42% | typical, 1.2 V | met, schematic |
| error before trim, same samples | printed | -4.17% to +2.86% | typical | stretch |
| quiescent current, no load | ≤ 120 uA | 102.1 uA | typical | met, schematic |
| error with no load at 125 C | ±1.5% | +0.96% | fast, 1.2 V | met, schematic |
| whole circuit, error after step and trim, typical | ±1.5% | +0.09% | typical | met, schematic |
| whole circuit, every corner | ±1.5% | -0.19% | fast | met, schematic |
| SAR asserts DONE in the system run (own row) | 1 | 1 | every corner | met, schematic |
| settling to 1% after the range step | printed | 9.8 us | fast | stretch |
| peak VOUT at power-up, either supply first (own row) | ≤ 1.32 V | 1.230 V | slow, input first | met, schematic |
| largest gate voltage at 3.6 V (own row) | ≤ 3.3 V | 3.04 V | fast, 125 C, no load | met, schematic |
| VOUT with IBIAS missing, 3.6 V, 125 C (own row) | ≤ 0.12 V | 0.6 mV | fast | met, schematic |
| model against transistors, PSR at 1 MHz | ±3 dB | none | | not built, pending |
| SAR bench, reset test, OpenROAD flow | | none | | not built, pending |

In the system run the SAR moved the output from +2.66% to +0.09% at typical (code 8), from +2.37% to
-0.19% at fast (code 8), and from -3.26% to -0.06% at slow (code 26), where VREF is 3% low.

The plot shows the typical system run: power-up in the 1.2 V range, 20 mA at 60 us, the step to
1.8 V at 100 us, and the SAR from 190 us. VREF is 3% high in this run, so code 16 is 2.7% high and
the SAR ends at code 8.

![System run at the typical corner](doc/system_typical.png)

## Budgets

The plan's estimates beside the measured figures, all from the schematic at the typical corner.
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

Run the tests (measurements, kit-rule counts, SAR model, generated divider):

    make test

Both commands build build/venv from the pinned requirements.txt first, and install Debian's
python3-venv where it is missing, so they work on a fresh machine. `make layout` draws the core into
build/gds/ldo_core.gds and writes its LVS schematic, and `make all` builds the venv, the RTL and the
layout. .ci/run calls `make all` and `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending.

`make crossings` runs the block benches at the crossings of the specification's ranges, outside CI,
with the configuration in crossings/. Its results are recorded in doc/crossings.md.

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block; divider.sp is written by divider_gen.py |
| layout/ | the core's klayout.db script, its LVS schematic writer, and a wire-capacitance report |
| rtl/ | SAR (sar_trim.sv) and its d_cosim wrapper |
| benches/ | ngspice decks, post scripts, the trim command bench, block benches in blocks/ |
| python/mast_quiet/ | PSR, phase- and gain-margin, transient, stress and kit-rule measurements, SAR model, ngspice session |
| tests/ | pytest, inputs in tests/cases/ (GDS cases written by make_kit_rule_cases.py), fault patches in tests/faults/ |
| signoff/ | the two configurations, the locked limits, the pending list |
| crossings/ | configuration of the crossings run |
| doc/ | design review, failure notes, crossings, plot scripts and plots |
