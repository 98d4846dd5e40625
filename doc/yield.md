# Trim yield

This page and the histogram on it are written by yield/sweep.py, which `make yield` runs outside CI.

The trim search is run on 10,000 draws in each range through the Python model of the SAR, the
same model that the RTL bench is checked against. Each draw takes a reference uniform within
+-3% of 0.6 V, a divider ratio error and a comparator offset. The output at each code is
the reference over that code's tap ratio, and the comparator says the output is high once it
exceeds the target by more than the offset. The yield is the share of draws whose output after
trim lies within +-1.5% of the range, the limit of the specification's trim row.

## Result

These figures come from `make yield` on 2026-12-25 at commit 4cf59d9 with uncommitted changes, typical corner, with the
divider and the comparator simulated from their schematics.

| Range | Yield within +-1.5% | Draws outside | Error before trim | Error after trim | Codes at 0 or 31 |
|---|---|---|---|---|---|
| 1.8 V | 100.00% | 0 | -4.36 to +4.08% | -0.486 to +0.132% | 0 |
| 1.2 V | 100.00% | 0 | -3.67 to +3.68% | -0.544 to +0.164% | 0 |

![Output error after trim](yield_errors.png)

The target ran these commands:

```
signoff sim yield/yield.toml divider_taps --corner typical --samples 50 --out build/yield/divider
signoff sim yield/yield.toml comparator_offset --corner typical --samples 20 --out build/yield/comparator
python3 yield/sweep.py build/yield/divider/spec/divider_taps 50 build/yield/comparator/spec/comparator_offset 20 doc/yield_errors.png doc/yield.md
```

## Inputs

The nominal tap ratios are solved from the unit resistors of the divider's netlist. The ratio error
and the comparator offset come from 50 and 20 mismatch samples of two block
benches at the typical corner. `divider_taps` holds VOUT at the range's level and reads the taps of
the divider alone. `comparator_offset` bisects the comparator's flip point at each range's target
with the trim bench's own search. Each cell gives the mean and the sigma of the sampled ratio error
against the netlist's ratio, or the comparator's mean and sigma offset.

| Range | Code 0 | Code 16 | Code 31 | Comparator |
|---|---|---|---|---|
| 1.8 V | +0.038 / 0.441% | +0.053 / 0.474% | +0.061 / 0.490% | -0.216 / 1.006 mV |
| 1.2 V | +0.027 / 0.274% | +0.029 / 0.283% | +0.042 / 0.295% | -0.232 / 0.814 mV |

The mean ratio error is interpolated over the codes. One error with the sigma of code 16 is drawn
for every tap of a draw, because the taps of a ladder share all but a few units of the string.

## Left out

The OTA's offset and the load regulation at 10 mA are not drawn. Both add to the reference's
error in the same place and the search trims them the same way, so they matter only where a draw
runs out of the trim range. No draw ended at code 0 or 31, so the trim range had margin left in every draw.
