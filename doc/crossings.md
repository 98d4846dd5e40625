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

Every figure is from the schematic (the core with its estimated wire loads), from one `make crossings
JOBS=2` run on the tree of commit 63e361b, with the psr deck as it was before its VCL node set was
changed. The core's benches ran at 20 mA in the 1.8 V range with 10 mOhm ESR, and psr and
vfb_coupling also at the corner's own input. A row's limit is the specification's or the project's.

| Bench and figure | Limit | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| psr, 1 MHz at 3.0 V (dB) | ≥ 40 | no operating point | 59.5 | 56.7 | 54.6 |
| psr, 10 kHz at 3.0 V (dB) | ≥ 55 | no operating point | 61.2 | 64.9 | 64.8 |
| psr, 1 MHz at own input (dB) | ≥ 40 | no operating point | 59.4 | 56.7 | 54.4 |
| psr, 10 kHz at own input (dB) | ≥ 55 | no operating point | 59.5 | 60.4 | 68.0 |
| loop, V-loop phase margin (deg) | ≥ 45 | 74.9 | 61.5 | 72.8 | 72.6 |
| loop, V-loop gain margin (dB) | ≥ 10 | 20.2 | 28.7 | 24.3 | 25.5 |
| loop, I-loop phase margin (deg) | ≥ 45 | 71.6 | 61.9 | 64.9 | 66.7 |
| loop, I-loop gain margin (dB) | ≥ 10 | 21.6 | 17.1 | 18.7 | 19.2 |
| load_step, undershoot (mV) | ≤ 80 | 17.9 | 39.5 | 21.4 | 33.9 |
| vfb_coupling at own input (dB) | ≤ -80 | no operating point | -64.5 | -63.8 | -61.8 |
| vfb_coupling at 3.0 V (dB) | ≤ -80 | no operating point | -65.2 | -64.6 | -62.0 |
| leakage, 1.2 V range at 125 C (%) | ±1.5 | +0.84 | +0.98 | +1.09 | +0.57 |
| leakage, 1.8 V range at 125 C (%) | ±1.5 | +0.69 | +0.94 | +0.98 | +0.55 |
| iq, no load (uA) | ≤ 120 at typical | 103.1 | 88.9 | 49.0 | 97.7 |
| powerup, peak VOUT, input first (V) | ≤ 1.32 | 1.215 | 1.218 | 1.238 | 1.220 |
| powerup, peak VOUT, VLOGIC first (V) | ≤ 1.32 | 1.215 | 1.218 | 1.238 | not finished |

## Findings

- At slow_cold_high the whole regulator found no operating point in the psr and vfb_coupling decks,
  so neither has a figure there. The psr deck's VCL node set has since been moved to the clamp's
  level, which mended the same failure at the typical corner, and this crossing has not been run
  again with it. It stays listed on signoff/pending as crossings.
- vfb_coupling misses -80 dB at every crossing, as at the signoff corners. The cause is the same,
  coupling through the OTA input pair, and the rows stay on signoff/pending.
- Idle current at ss_passives_bcs is 49.0 uA, half of the other corners, although the bias comes
  from the bench's 5 uA at every corner. This reading has not been explained yet and is listed on
  signoff/pending under crossings.
- Every other figure holds its limit at every crossing.

## Block benches on the current circuits

These figures are from the schematic, from one run of `signoff sim crossings/crossings.toml startup
vclamp_load level_shifter_tran comparator_decide --corner
slow_cold_high,fast_hot_low,ss_passives_bcs,ff_passives_wcs -j 2` on the tree of commit 4c81b78
(these blocks have not changed since). Times are from the end of a 1 us input ramp, and a rail that
reached its level during the ramp counts as 0 us.

| Bench and figure | Limit | slow_cold_high | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| startup, VCL at 95% (us) | ≤ 5 | 0 | 0.06 | 0.44 | 0 |
| startup, monitor rail at 95% (us) | ≤ 50 | 11.9 | 6.3 | 9.8 | 8.5 |
| startup, select rail at 95% (us) | ≤ 200 | 103.1 | 36.9 | 53.8 | 67.4 |
| vclamp_load, VCL at 3.6 V in (V) | | 2.918 | 2.869 | 3.132 | 2.520 |
| vclamp_load, droop under the load pulse (mV) | | 430 | 522 | 470 | 432 |
| level_shifter_tran, fall delay (ns) | | 7.41 | 7.78 | 7.21 | 8.00 |
| comparator_decide, all four decisions right | 1 | 1 | 1 | 1 | 1 |
| comparator_decide, slowest decision (ns) | | 10.3 | 12.8 | 9.7 | 12.9 |

Every start-up row holds at every crossing, and the comparator decides right at each. VCL reaches
3.13 V at ss_passives_bcs with 3.6 V in, the highest of the crossings.

The core's benches, leakage, iq and powerup above were run before the current limiter, the
capacitive divider and the extracted core, and output_sink_dc and supply_monitor_dc have not been run
at the crossings. They stay open on signoff/pending under crossings.
