# Divider layout

The feedback divider is drawn by layout/divider.py, which places the kit's PCells and straight
wires through layout/kit.py and writes build/gds/divider.gds (`make build/gds/divider.gds`). The
block is 351.4 um by 42.0 um, 14,771 um² against its budget of 16,000 um², and every device lies
under the capacitor plates.

![Layout of the divider](divider_layout.png)

The capacitive divider is eight equal 2.5 pF cmim units in one row, in the order XCBOT, XCTOP,
XCTOP12, XCBOT, XCBOT, XCTOP12, XCTOP, XCBOT, so that the three capacitors share one centroid. Their
lower plates face the devices and sit on VSS (XCBOT) or VOUT (XCTOP, XCTOP12), so VFB, on the upper
plates, is screened from everything below. VFB reaches the plates through three via stacks in the
gaps between two VFB plates, bridged on TopMetal1.

Under the plates, the string's 448 rhigh units (1 um by 1.25 um) stand in two rows of 248 columns,
with dummies at both ends of each row. The tap row holds the 1.8 V ladder (three units a step), the
middle string and the 1.2 V ladder (two units a step, with a dummy after each step), so both ladders'
taps lie in order along one edge. The bottom and top strings fill the outer row. The two tap trees
and the range switches sit in one band below the tap row, each leaf switch directly under its tap at
a 2.1 um pitch. Below them are the substrate ties on their own Metal3 VSS line and, at the bottom,
the twelve select tracks on Metal3. VFB runs on Metal3 between two VSS guards, with the substrate
ties and the switches between it and the select tracks. The block has no VIN or VCL.

## Ports

Every pin is on the left edge.

| Port | Layer | Use |
|---|---|---|
| VOUT | Metal4, 2.0 um | sense line, to be joined to the VOUT pin's end of the output strap |
| VSS | Metal4, 1.7 um | quiet line: the string's bottom, XCBOT's lower plates and VFB's guards |
| VSS | Metal3, 4.05 um | substrate ties |
| VFB | Metal3 | feedback to the OTA |
| S18, S18B | Metal3 | range select, from the level shifters (VSEL when high) |
| T0 to T4, T0B to T4B | Metal3 | trim code and its complement, from the level shifters |

The two VSS pieces are joined only at the regulator's VSS pin. Both configurations list the
divider with `joined = ["VSS"]`, so LVS takes the pieces as one net.

## Sign-off

`signoff run signoff/blocks.toml -j 2` runs DRC, LVS, extraction, the ratio bench on the
extraction at every corner, the project's kit-rule counts and the floating-plate fault. It took
18 s of wall clock with two cores.

| Check | Limit | Result |
|---|---|---|
| DRC errors (kit deck) | 0 | 0 |
| LVS | match | 583 devices and 15 ports match |
| divider_tap_error, codes 0, 16 and 31, both ranges | ≤ 0.1% | 0.022% (slow, 1.8 V range, code 31) |
| LU.b and wide-metal spacing counts | 0 | 0 |
| fault: one XCBOT unit with a floating lower plate | caught | caught by LVS |
| drawn area | ≤ 16,000 um² | 14,771 um² |

## Extracted capacitance on VFB

From `python3 layout/wire_caps.py build/extracted/divider.spice` on Magic's extraction. The
schematic carried no wire load on VFB, so its estimate was 0 fF.

| Between VFB and | Extracted (fF) |
|---|---|
| VSS | 79.0 |
| VOUT | 10.2 |
| CX | 8.3 |
| L18 and L12 | 1.4 |
| select lines S18 to T4B (VSEL) | 0.55 |
| VIN, VCL | 0 |
| all others | 4.0 |
| total | 103.5 |

## Resistance of the VSS and VOUT lines

Extraction keeps capacitance only, so the drops in these lines are worked here by hand. Metal3
and Metal4 have a sheet resistance of 88 mOhm/sq, at most 103 mOhm/sq, with +3500 ppm/K (SG13G2
Process Specification, section on sheet resistances), so the worst case at 125 C is 139 mOhm/sq.
Lengths are from the pin at x = 0.

| Segment | Width (um) | Length (um) | Squares | R typical (Ohm) | R worst (Ohm) |
|---|---|---|---|---|---|
| quiet VSS, pin to the string's bottom | 1.70 | 140.1 | 82 | 7.3 | 11.5 |
| quiet VSS, pin to the far end (last XCBOT unit) | 1.70 | 351.4 | 207 | 18.2 | 28.7 |
| VSS guard between two straps (Metal3) | 0.30 | 100 | 333 | 29 | 46 |
| substrate-tie line, end to end (Metal3) | 4.05 | 350.4 | 87 | 7.6 | 12.0 |
| VOUT sense line, pin to the string's top | 2.00 | 158.3 | 79 | 7.0 | 11.0 |

At 1 MHz VFB follows the quiet VSS line by the capacitive ratio, about two thirds in the 1.8 V range
(XCBOT over all of the capacitance) and one half in the 1.2 V range. At 2.7 V in, vclamp's 15 pF
returns about 88 uA per volt of input ripple. If that current flowed through the quiet line from
the pin to the string's bottom, VFB would move by 88 uA × 7.3 Ohm × 2/3 = 425 uV per volt, or
-67 dB, 13 dB over the -80 dB that every path from VIN to VFB may use. Over the whole line it
would be -59 dB. That is why the quiet line carries no other block's current. Its own current is
the string's 3.0 uA at 1.8 V and the current of XCBOT, about 24 nA per volt of input ripple with
the output's 59 dB rejection, which moves VFB by less than -125 dB even at 28.7 Ohm. The guards carry only the
charge of VFB's 79 fF. The string's 3.0 uA drops 21 uV (33 uV worst) in the VOUT sense line, 0.002% of
the output at most, far below the 0.32% trim step.

The only segment that other currents share is the join at the regulator's VSS pin. With VFB's
coupling at -83.9 dB (fast, extracted core and divider), the budget leaves 0.62 Ohm there for
88 uA per volt in phase with the present coupling, and 1.3 Ohm in quadrature.

## Whole-regulator rows on the extraction

signoff/mast_quiet.toml simulates the divider from build/extracted/divider.spice, beside the
core's merged extraction, while the other blocks stay schematics. These runs were made one corner
at a time with `signoff sim signoff/mast_quiet.toml BENCH --corner CORNER -j 1` (trim with `-j 2`).

| Row | Corner | Limit | Result |
|---|---|---|---|
| vfb_coupling, 3.6 V in | fast | ≤ -80 dB | -83.92 dB |
| vfb_coupling_3v0 | fast, 3.0 V in | ≤ -80 dB | -83.90 dB |
| psr_1mhz_own_supply | slow, 2.7 V in | ≥ 40 dB | 58.76 dB |
| psr_10khz_own_supply | slow, 2.7 V in | ≥ 55 dB | 65.99 dB |
| trim_error, 30 samples in each range | typical | ±1.5% | -0.368% to +0.108% |
| untrimmed_error, same samples | typical | | -2.56% to +2.69% |

The extraction makes the whole-regulator transients slower. Run side by side with `-j 1` at
typical, `system` took 6.5 min with the extracted divider against 3.7 min with its schematic, with
the same results (-0.173% and -0.174% after trim), and four trim runs took 6.1 min against 3.0 min.
Merging the divider's parallel devices with layout/merge_fingers.py left the trim runs as long
(7.1 min against 6.9 min side by side), so the divider is simulated as Magic extracted it.
