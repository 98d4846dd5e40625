# Crossings

The signoff corners pair slow process with cold and low input, and fast process with hot and high
input. The crossings below pair them the other way, and set the kit's resistor and capacitor corners
against the transistors'. You run them with `make crossings`, which uses crossings/crossings.toml (the
project's configuration plus these four corners) and leaves its logs in build/crossings/. They are not
part of CI.

| Corner | MOS | Input | Temperature | Resistors and capacitors | VLOGIC |
|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs | 1.08 V |
| fast_hot_low | ff | 2.7 V | 125 C | bcs | 1.32 V |
| ss_passives_bcs | ss | 2.7 V | -40 C | bcs | 1.08 V |
| ff_passives_wcs | ff | 3.6 V | 125 C | wcs | 1.32 V |

## Results

Every figure is from one `make crossings JOBS=8` run on the circuits of commit 8ed4938, with the
core simulated from its merged extraction and the other blocks from their schematics. output_sink_dc
comes from a second run of `signoff sim crossings/crossings.toml output_sink_dc` with the deck's VFB
sweep taken to 0.633 V, because the first stopped at exactly 5% over and its 5% figure failed at
every crossing. The core's benches ran at 20 mA in the 1.8 V range with 10 mOhm ESR, and psr and
vfb_coupling also at the corner's own input. A row's limit is the specification's or the project's.
The iq row comes from a later run, `signoff sim crossings/crossings.toml iq --corner
slow_cold_high,fast_hot_low,ss_passives_bcs,ff_passives_wcs` on the same circuits with the bench's
held start, bleed and longer window (failure notes, 'No-load benches from a held start').

| Bench and figure | Limit | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| psr, 1 MHz at 3.0 V (dB) | ≥ 40 | 58.6 | 60.0 | 57.0 | 62.6 |
| psr, 10 kHz at 3.0 V (dB) | ≥ 55 | 63.8 | 61.0 | 64.3 | 64.5 |
| psr, 1 MHz at own input (dB) | ≥ 40 | 58.5 | 60.0 | 57.1 | 62.4 |
| psr, 10 kHz at own input (dB) | ≥ 55 | 69.2 | 59.4 | 60.8 | 63.6 |
| loop, V-loop phase margin (deg) | ≥ 45 | 75.1 | 61.1 | 72.4 | 72.3 |
| loop, V-loop gain margin (dB) | ≥ 10 | 24.7 | 29.4 | 27.0 | 27.5 |
| loop, I-loop phase margin (deg) | ≥ 45 | 78.1 | 68.4 | 72.6 | 72.1 |
| loop, I-loop gain margin (dB) | ≥ 10 | 14.9 | 15.5 | 19.6 | 19.1 |
| load_step, undershoot (mV) | ≤ 80 | 38.3 | 40.4 | 21.8 | 34.6 |
| vfb_coupling at own input (dB) | ≤ -80 | -87.2 | -83.0 | -85.3 | -85.4 |
| vfb_coupling at 3.0 V (dB) | ≤ -80 | -84.9 | -83.8 | -83.9 | -85.4 |
| leakage, 1.2 V range at 125 C (%) | ±1.5 | +0.76 | +0.99 | +1.09 | +0.57 |
| leakage, 1.8 V range at 125 C (%) | ±1.5 | +0.69 | +0.94 | +0.98 | +0.56 |
| iq, no load (uA) | ≤ 120 at typical | 100.2 | 87.9 | 98.1 | 94.6 |
| powerup, peak VOUT, input first (V) | ≤ 1.32 | 1.215 | 1.223 | 1.229 | 1.221 |
| powerup, peak VOUT, VLOGIC first (V) | ≤ 1.32 | 1.215 | 1.223 | 1.229 | 1.221 |
| startup, VCL at 95% after a 1 us ramp (us) | ≤ 5 | 0.04 | 0.56 | 1.33 | 0 |
| startup, monitor rail at 95% (us) | ≤ 50 | 11.9 | 6.3 | 9.8 | 8.5 |
| startup, select rail at 95% (us) | ≤ 200 | 103.0 | 37.0 | 54.1 | 66.9 |
| vclamp_load, VCL at 3.6 V in (V) | | 2.918 | 2.869 | 3.132 | 2.520 |
| vclamp_load, droop under the load pulse (mV) | | 430 | 521 | 469 | 431 |
| level_shifter_tran, fall delay (ns) | | 7.41 | 7.78 | 7.21 | 8.00 |
| comparator_decide, all four decisions right | 1 | 1 | 1 | 1 | 1 |
| output_sink_dc, overshoot threshold (% over) | | 3.77 | 2.81 | 3.02 | 3.49 |
| output_sink_dc, idle sink (nA) | | 24 | 461 | 17 | 420 |
| output_sink_dc, sink at 5% over (mA) | | 6.7 | 8.4 | 6.0 | 8.5 |
| supply_monitor_dc, IBIAS threshold rising (uA) | | 0.115 | 0.095 | 0.095 | 0.105 |
| supply_monitor_dc, VLOGIC threshold rising (V) | | 0.685 | 0.413 | 0.679 | 0.423 |

## Findings

- Every row with a limit holds it at every crossing. The iq bench first had no figure at
  ss_passives_bcs, where its operating point fell to a transient solution at 1.66 V and the output
  then overshot to 1.4% high, which with no load comes down through the divider alone. Started with
  the output and the comparator's latch held for the first point and a bleed ramped off, it reads
  98.1 uA there.
- The operating points that failed at slow_cold_high on the schematic core of commit 63e361b solved
  on the extracted core, and vfb_coupling now meets -80 dB at every crossing.
- The idle sink current is 0.42 to 0.46 uA at the two fast crossings (125 C), against 17 to 24 nA
  at the cold ones, and it is part of the quiescent current.
