# mast-quiet datasheet

mast-quiet is a 20 mA low-dropout regulator IP on IHP SG13G2 for a quiet analog rail. It takes a 2.7
to 3.6 V input from a buck converter and gives 1.2 V or 1.8 V into an external 1 uF capacitor. Its
main figure is supply rejection at 1 MHz, where the buck switches: at least 40 dB, and 58.6 dB or
more on the extracted core.

The regulator is a PMOS LDO with series feedback. A folded-cascode OTA drives a PMOS source
follower, which drives the gate of an sg13_hv PMOS pass array. The OTA's mirror is tied to VIN, so
the pass gate follows the supply and the pass device sees little gate-source ripple. A 1:1000 sense
finger in the pass array copies the load current into a 5 kOhm rppd resistor. Above a 32 kHz
high-pass corner the sense voltage drives the transconductor G_I, which injects current into the OTA
output. This current loop holds the pass current against supply ripple at mid frequency, where the
voltage loop has run out of gain. The same sense voltage sets a current limit of about 60 mA.

An rhigh divider with two 32-tap ladders sets the range and a 5-bit trim of ±5% around it. A clocked
comparator compares VOUT with a target voltage so that a successive-approximation search (sar_trim)
can set the trim code.

## Block diagram

```
          VIN (2.7 to 3.6 V)
           │
   ┌───────┼────────────────────────────────────────────────────┐
   │       ▼                                                    │
   │  ┌─────────┐  E  ┌──────────┐  G  ┌──────────────────┐     │
   │  │ OTA     ├────▶│ follower ├────▶│ pass array       ├─────┼──▶ VOUT ──┬── 1 uF, ESR
   │  │ - VREF  │     └──────────┘     │ + 1:1000 sense   │     │          └── load
   │  │ + VFB   │◀──── G_I, limit ◀────┤ SENSE            │     │
   │  └────▲────┘                      └──────────────────┘     │
   │       │ VFB                                                │
   │  ┌────┴──────────────────────────┐                         │
   │  │ divider, 2 x 32 taps, trim    │◀──── VOUT               │
   │  └────▲──────────────────────────┘                         │
   │       │ selects                                            │
   │  7 level shifters ◀── SEL18, TRIM4..TRIM0, CMP_CLK (VLOGIC)│
   │  comparator: VOUT against VTARGET ──▶ CMP_OUT (VLOGIC)     │
   │  bias (IBIAS), clamp rail, supply monitor, output sink     │
   └────────────────────────────────────────────────────────────┘
           │
          VSS
```

## Ports

| Port | Direction | Level | Connect to |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | the buck output |
| VSS | supply | 0 V | ground |
| VOUT | output | 1.2 or 1.8 V | the load and an external 1 uF capacitor with 10 to 200 mOhm ESR |
| VREF | input | 0.6 V | a reference of up to ±3% spread |
| IBIAS | input | 5 uA into the pin | a bias current source |
| VLOGIC | supply | 1.08 to 1.32 V | the logic rail of the trim inputs and of CMP_OUT |
| SEL18 | input | VLOGIC | high for the 1.8 V range, low for 1.2 V |
| TRIM4 to TRIM0 | input | VLOGIC | the trim code, 16 nominal, a higher code gives a higher output |
| CMP_CLK | input | VLOGIC | the comparator clock, one decision per rising edge |
| VTARGET | input | 1.2 or 1.8 V | the exact output wanted while trimming |
| CMP_OUT | output | VLOGIC | high when VOUT was above VTARGET at the last rising edge of CMP_CLK |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| input voltage VIN | 2.7 | 3.0 | 3.6 | V |
| junction temperature | -40 | 27 | 125 | C |
| logic rail VLOGIC | 1.08 | 1.2 | 1.32 | V |
| reference VREF | 0.582 | 0.6 | 0.618 | V |
| bias current IBIAS | | 5 | | uA |
| load current | 0 | | 20 | mA |
| output capacitor | | 1 | | uF |
| output capacitor ESR | 10 | | 200 | mOhm |
| comparator clock while trimming | | 50 | | kHz |

The benches model the board with 50 mOhm in series with VIN, 0.5 nH in series with the output
capacitor, 1 kOhm in series with VREF, VTARGET and each logic input, and 10 Ohm in series with
VLOGIC. The corners are typical (tt, 3.0 V, 27 C, VLOGIC 1.2 V), slow (ss, 2.7 V, -40 C, 1.08 V,
worst-case resistors and capacitors) and fast (ff, 3.6 V, 125 C, 1.32 V, best-case resistors and
capacitors).

You can apply VIN and VLOGIC in either order. While VLOGIC is missing the regulator holds the 1.2 V
range at code 16, and while IBIAS is missing the pass gate is taken to VIN and VOUT is pulled to
VSS.

To trim, you set SEL18, apply a load of 20 mA or more, set VTARGET to the wanted output and clock
CMP_CLK once per bit while the search sets TRIM4 to TRIM0 from the MSB. The search applies each
trial code on a falling edge of CMP_CLK and the comparator judges it on the next rising edge, half a
period later (10 us at 50 kHz). After the larger trial steps VOUT has not settled to half a trim
step by then, so at the fast corner a decision can be wrong and the search can end one code from the
nearest. Stop the clock afterwards. The quiescent current below is given with the comparator
stopped.

## Absolute ratings and device stress

The process specification rates sg13_hv devices for 3.3 V across their terminals. In regulation at
3.6 V in, with IBIAS applied no later than VIN, the largest gate-source or gate-drain voltage of any
device over power-up and a run with load, range and code steps is 2.99 to 3.20 V at every corner.
Drain-source voltages are not included. In regulation at 3.6 V in, the limiter's output PMOS in
iloop_gi (XMS7) carries nearly the full input from drain to source whenever the limit is idle.
Two off states exceed the gate rating at 3.6 V in, and they are ratings of the part, not figures
that the design meets.

| Condition | Devices | Largest voltage | Source | Run |
|---|---|---|---|---|
| VIN above IBIAS at power-up, or IBIAS missing, so HOLD_B holds G at VIN with VOUT at VSS | pass array, gate to drain | 3.600 V | extracted | CI on 8ed4938, stress bench, every corner |
| IBIAS missing, VBP at VIN and VBN at VSS | bias mirror devices fed from VBP and VBN | 3.38 to 3.56 V | extracted | CI on 8ed4938, stress bench |
| IBIAS applied no later than VIN | every device, gate-source and gate-drain | 2.99 to 3.20 V | extracted | CI on 8ed4938, stress bench, every corner |

With VOUT held at VSS the pass array's gate-to-drain voltage equals its gate level, so holding the
array off puts the full input across it. A gate level at or under 3.3 V turns the 11 mm array partly
on, which the hold would then have to sink from VOUT, and a stacked pass device would add a second
device drop to the 300 mV dropout. Four attempts at the hold are recorded in doc/failures.md, and
the rows gate_stress and hold_gate_stress are printed as unmet and out of reach. Apply IBIAS no
later than VIN, or keep VIN at or below 3.3 V while IBIAS is missing.

## Figures

Every figure comes from ngspice on the IHP SG13G2 models. "Extracted" means that the drawn core
(ota, follower, pass array and iloop_gi) is simulated from Magic's extraction of its layout, with
every wiring capacitance, while the other blocks are simulated from their schematics. "Schematic"
means that no drawn block takes part. "Model" marks figures of the Python model, whose parameters
come from block benches of the extracted core's own devices at the same corner. "CI on 8ed4938" is
`signoff run` on each configuration in signoff/ in a clean clone of commit 8ed4938, whose circuits
and CI benches are those of 0c6ce93. "CI on d6be6c8" is the same on commit d6be6c8, whose circuits
are those of 8ed4938; it names the rows whose benches changed in between (trim, quiescent current,
the loop just below the limit, the whole circuit with the synthesised SAR, and the logic rows). Its
other figures equal those of CI on 8ed4938. "Datasheet run" is the `signoff sim` commands of `make
datasheet` on the same circuits (see Curves). "CI on f79e0d2" is the clean-clone CI run on commit
f79e0d2, in which the feedback divider is simulated from its extraction as well as the core; its
rows say "extracted core and divider". Worst is the worst value over the
corners and conditions of the row, and where names them.

### Supply rejection

| Figure | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| PSR at 1 MHz, 20 mA, 1.8 V range, 3.0 V in, 10 mOhm | ≥ 40 dB | 58.6 dB | slow | extracted | CI on 8ed4938 | met |
| PSR at 10 kHz, same conditions | ≥ 55 dB | 61.0 dB | fast | extracted | CI on 8ed4938 | met |
| PSR at 1 MHz, stretch goal, typical only | ≥ 50 dB | 59.2 dB | typical | extracted | CI on 8ed4938 | met |
| PSR at 1 MHz, core configuration (ldo_core.toml) | ≥ 40 dB | 58.6 dB | slow | extracted | CI on 8ed4938 | met |
| PSR at 1 MHz at each corner's own input | ≥ 40 dB | 58.8 dB | slow, 2.7 V | extracted core and divider | CI on f79e0d2 | met |
| PSR at 10 kHz at each corner's own input | ≥ 55 dB | 63.3 dB | typical | extracted core and divider | CI on f79e0d2 | met |
| VFB against VIN at 1 MHz with VOUT held, own input | ≤ -80 dB | -83.9 dB | fast | extracted core and divider | CI on f79e0d2 | met |
| VFB against VIN at 1 MHz with VOUT held, 3.0 V in | ≤ -80 dB | -83.9 dB | fast | extracted core and divider | CI on f79e0d2 | met |
| model PSR at 1 MHz against the extracted core, typical, slow and fast (printed) | | -1.06, -1.14, -0.55 dB | | model | `make psr-curves` on the circuits of 8ed4938 | printed |
| model against transistors, PSR at 1 MHz, typical | ±3 dB | -1.06 dB (58.15 against 59.20 dB) | typical | model | `signoff sim signoff/mast_quiet.toml model --corner typical` on f6a2bbf | met |

### Stability

| Figure | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| V-loop phase margin, I loop closed, 0.1 and 20 mA, both ranges, 10 and 200 mOhm | ≥ 45 deg | 61.1 deg | fast, 20 mA, 1.8 V, 10 mOhm | extracted | CI on 8ed4938 | met |
| I-loop phase margin, I loop alone, same conditions | ≥ 45 deg | 67.4 deg | fast, 20 mA, 1.8 V, 200 mOhm | extracted | CI on 8ed4938 | met |
| V-loop gain margin, same conditions | ≥ 10 dB | 20.8 dB | slow, 20 mA, 1.2 V, 10 mOhm | extracted | CI on 8ed4938 | met |
| I-loop gain margin, same conditions | ≥ 10 dB | 15.4 dB | fast, 20 mA, 1.8 V, 200 mOhm | extracted | CI on 8ed4938 | met |
| V-loop phase margin at 0.3, 1 and 3 mA | ≥ 45 deg | 55.4 deg | slow, 1 mA, 1.2 V, 10 mOhm | extracted | CI on 8ed4938 | met |
| I-loop phase margin at 0.3, 1 and 3 mA | ≥ 45 deg | 112.6 deg | slow, 3 mA, 1.8 V, 10 mOhm | extracted | CI on 8ed4938 | met |
| V-loop gain margin at 0.3, 1 and 3 mA | ≥ 10 dB | 23.3 dB | slow, 3 mA, 1.2 V, 10 mOhm | extracted | CI on 8ed4938 | met |
| I-loop gain margin at 0.3, 1 and 3 mA | ≥ 10 dB | 25.7 dB | slow, 3 mA, 1.8 V, 10 mOhm | extracted | CI on 8ed4938 | met |
| current-limit loop phase margin, 80 mA load or 0.2 Ohm short | ≥ 45 deg | 41.2 deg | fast, short, 1.8 V, 200 mOhm | extracted | CI on 8ed4938 | unmet, open |
| current-limit loop gain margin, same conditions | ≥ 10 dB | 6.1 dB | slow, 80 mA, 1.8 V, 10 mOhm | extracted | CI on 8ed4938 | unmet, open |
| I loop at the limit's operating point, phase margin | ≥ 45 deg | 85.6 deg | fast, 80 mA, 1.2 V, 200 mOhm | extracted | CI on 8ed4938 | met |
| I loop at the limit's operating point, gain margin | ≥ 10 dB | 24.8 dB | fast, 80 mA, 1.2 V, 200 mOhm | extracted | CI on 8ed4938 | met |
| I-loop phase margin at 55 mA, just below the limit | ≥ 45 deg | 44.1 deg | fast, 1.8 V, 200 mOhm | extracted | CI on d6be6c8 | unmet, open |
| I-loop gain margin at 55 mA | ≥ 10 dB | 5.9 dB | slow, 1.8 V | extracted | CI on d6be6c8 | unmet, open |
| V-loop phase and gain margin at 55 mA | ≥ 45 deg, ≥ 10 dB | 61.5 deg, 20.6 dB | fast 1.8 V; slow 1.2 V | extracted core and divider | CI on f79e0d2 | met |
| leakage sink loop at 125 C, no load, phase and gain margin | ≥ 45 deg, ≥ 10 dB | 88.7 deg, 51.6 dB | slow, 1.2 V | extracted | CI on 8ed4938 | met |
| whole no-load loop at 125 C, phase and gain margin | ≥ 45 deg, ≥ 10 dB | 88.7 deg, 51.5 dB | slow, 1.2 V | extracted | CI on 8ed4938 | met |
| VCL after a 20 nA load step, second and third lobe ratios | ≤ 23.3% | 15.0%, 15.1% | slow, 3.6 V, -40 C | schematic | CI on 8ed4938 | met |

### Load, line and accuracy

| Figure | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| undershoot for a 0.1 to 20 mA step in 1 us, 1.8 V range, 3.0 V in | ≤ 80 mV | 40.4 mV | fast, 10 mOhm | extracted | CI on 8ed4938 | met |
| dropout at 20 mA, output 2% low, 1.8 V range, slow corner | ≤ 300 mV | 260 mV | -40 C | extracted | CI on 8ed4938 | met |
| dropout at 5, 10 and 20 mA, slow, -40 C (printed) | | 129, 186, 260 mV | | extracted | datasheet run | printed |
| dropout at 1, 5, 10 and 20 mA, slow, 125 C (printed) | | 7, 32, 62, 122 mV | | extracted | datasheet run | printed |
| dropout at 1 mA, slow, -40 C (printed) | | no figure | | extracted | datasheet run | open |
| output error after trim, 10 mA, 3.0 V in, 27 C, 30 samples a range | ±1.5% | -0.368% | typical, 1.2 V | extracted core and divider | CI on f79e0d2 | met |
| output error before trim, same samples (printed) | | -2.56 to +2.69% | typical | extracted core and divider | CI on f79e0d2 | printed |
| trim yield within ±1.5% over 10,000 draws of reference, divider and comparator offset, each range (printed) | | 100.00% | both ranges | model | `make yield` (doc/yield.md) | printed |
| output error with no load at 125 C, code 16 | ±1.5% | +1.00% | fast, 1.2 V | extracted | CI on 8ed4938 | met |
| output error 340 us after release from a second DC solution, 20 mA | ±1.5% | -0.57% | fast | extracted | CI on 8ed4938 | met |
| output with IBIAS missing, no load, 3.6 V, 125 C | ≤ 0.12 V | 0.5 mV | fast | extracted | CI on 8ed4938 | met |
| input current into a 0.2 Ohm short from 10 mA, 180 to 200 us | ≤ 66 mA | 61.2 mA | slow | extracted | CI on 8ed4938 | met |
| largest input current from 10 us after the same short | ≤ 66 mA | 61.4 mA | slow | extracted | CI on 8ed4938 | met |
| quiescent current, no load, comparator stopped, typical | ≤ 120 uA | 99.6 uA | typical | extracted | CI on d6be6c8 | met |

The 60 errors after trim lie from -0.368% to +0.108%, and the 60 before trim from -2.56% to
+2.69% (CI on f79e0d2, extracted core and divider).

### Current limit

The limiter holds the input current near 60 mA. A hard short draws a short peak first, through the
pass array while its gate is pulled up, and an integrator sizing the supply needs both the peak and
the charge. The figures below come from `signoff sim datasheet/datasheet.toml limit_transient
--corner typical,slow,fast` on the circuits of commit 51e57ea (extracted core, the divider and the
other blocks from their schematics), in the 1.8 V range with 10 mOhm ESR. The load is stepped as a conductance
ramped over 10 ns, because an ideal switch draws a spike of several amperes lasting picoseconds
through the pass device's capacitance.

| After a 0.2 Ohm short from 10 mA | Typical | Slow | Fast |
|---|---|---|---|
| peak input current | 664 mA | 334 mA | 1,277 mA |
| time above 100 mA | 2.96 us | 6.83 us | 1.04 us |
| input charge over the first 10 us | 1.48 uC | 2.13 uC | 1.21 uC |

| After 22 Ohm is switched onto a 20 mA load | Typical | Slow | Fast |
|---|---|---|---|
| peak input current | 107.7 mA | 104.6 mA | 109.2 mA |
| time above 100 mA | 4.3 us | 29.9 us | 2.5 us |
| time until the input current stays within 5% of its final level | 30.1 us | 69.8 us | 25.1 us |
| final input current, held by the limit | 60.6 mA | 61.9 mA | 59.4 mA |

The limit spreads with mismatch, mostly through the limiter's summing mirrors, which run in weak
inversion. Eight fixed-seed samples of the short at slow gave 56.8 to 73.9 mA steady (sigma 6.3 mA,
61.2 mA without mismatch), and at fast 55.9 to 63.9 mA (sigma 2.9 mA), from
`signoff sim signoff/mast_quiet.toml short --corner slow,fast --samples 8` on 0106825. With the
divider simulated from its extraction, the row short_steady_mismatch gave 46.8 to 74.3 mA over the
same eight seeds at slow (CI on 3768f30), one of them above its 66 mA, so the row is open. Size
the supply and the board's fuse for up to 75 mA steady at slow.

### Whole circuit

| Figure | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| error at 20 mA after the 1.2 to 1.8 V step and the SAR's trim, typical | ±1.5% | -0.17% | typical | extracted | CI on d6be6c8 | met |
| the same at every corner | ±1.5% | -0.34% | slow | extracted | CI on d6be6c8 | met |
| settling to 1% after the 1.2 to 1.8 V step (printed) | | 10.6 to 15.6 us | | extracted | CI on d6be6c8 | printed |
| the SAR asserts DONE in the system run | 1 | 1 | every corner | extracted | CI on d6be6c8 | met |
| smallest time that VOUT has stayed within half a trim step of its level at a comparator decision; measured against the value each code settles to, it fails at the fast corner | ≥ 1 us | 2.12 us | slow | extracted core and divider | CI on f79e0d2 | met |
| peak VOUT at power-up in the 1.2 V range, either supply first | ≤ 1.32 V | 1.231 V | slow, VIN first | extracted | CI on 8ed4938 | met |
| VCL at 95% after a 1 us or 1 ms input ramp | ≤ 5 us | 3.0 us | slow, 1 us | schematic | CI on 8ed4938 | met |
| supply monitor rail at 95% after the same ramps | ≤ 50 us | 17.2 us | slow, 1 us | schematic | CI on 8ed4938 | met |
| select rail at 95% after the same ramps | ≤ 200 us | 106.5 us | slow, 1 us | schematic | CI on 8ed4938 | met |
| largest gate-source or gate-drain voltage, power-up either way and a run at 3.6 V | ≤ 3.3 V | 3.600 V | every corner, VIN first | extracted | CI on 8ed4938 | unmet, open |
| the same while the IBIAS hold holds the regulator at 3.6 V | ≤ 3.3 V | 3.600 V | every corner | extracted | CI on 8ed4938 | unmet, open |

### Noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient. Every noise
figure here is therefore an estimate from a .noise analysis at an operating point, and the
comparator's figure rests on a stated integration window rather than on a clocked simulation.

| Figure | Limit | Typical | Worst | Where | Source | Run |
|---|---|---|---|---|---|---|
| output noise density at 1 kHz, 20 mA, 1.8 V range, 3.0 V in, 10 mOhm | | 960 nV/rtHz | 1147 nV/rtHz | fast | extracted | datasheet run |
| output noise density at 100 kHz, same conditions | | 160 nV/rtHz | 183 nV/rtHz | fast | extracted | datasheet run |
| output noise from 10 Hz to 100 kHz, same conditions | | 109 uV rms | 133 uV rms | fast | extracted | datasheet run |
| comparator input noise, rms over its integration window, 1.2 and 1.8 V inputs | | 96 uV (1.8 V), 102 uV (1.2 V) | 127 uV | fast, 1.2 V | schematic | datasheet run |

The output noise leaves out the noise of the reference and of the bias current, which you supply.
The reference's noise appears at VOUT multiplied by 3 in the 1.8 V range and by 2 in the 1.2 V range
within the loop bandwidth. Below about 100 kHz the output noise falls as 1/f noise does. ngspice's
per-device listing of the same analysis at typical puts most of it at 1 kHz in the OTA's folding
current sinks (XM5 and XM6), the rest mainly in its input pair, its mirror and G_I's output mirrors
into the folding nodes, all sg13_hv devices.

The comparator's estimate holds the input pair's drains at VCL, as at the start of a decision, and
refers the pair's differential drain-current noise to its input through the DC gain. It then
integrates over a bandwidth of 1 / (2 T), where T is the time from the clock edge until the latch
starts to pull XP and XN down, taken from a transient of the same deck (2.3 to 3.1 ns over the
corners). The input filters' 20 kOhm resistors carry most of the noise below 2 MHz and the pair the
rest.

### Trim logic

| Figure | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| cocotb bench of the SAR against its model, failures | 0 | 0 | | RTL in Icarus | CI on d6be6c8 | met |
| outputs unknown after reset in Icarus | 0 | 0 | | RTL in Icarus | CI on d6be6c8 | met |
| worst slack, slow library, 5% derate | ≥ 0 ns | 0.449 ns | removal on rst_n | OpenROAD | CI on d6be6c8 | met |
| worst slack, fast library, 5% derate | ≥ 0 ns | 0.186 ns | hold | OpenROAD | CI on d6be6c8 | met |
| routing violations after detailed routing | 0 | 0 | | OpenROAD | CI on d6be6c8 | met |
| timing derate applied in the flow | ≥ 5% | 5% | | OpenROAD | CI on d6be6c8 | met |

The SAR is synthesised by the stock flow into 55 sg13g2_stdcell cells, 13 of them flip-flops
(1063 um²). The whole-circuit rows co-simulate that netlist in Icarus through d_cosim, with each
output reaching the level shifters through the kit's sg13g2_inv_1.

### Layout

| Figure | Limit | Value | Source | Run | Status |
|---|---|---|---|---|---|
| DRC of ldo_core | no violation | no violation | layout | CI on 8ed4938 | met |
| LVS of ldo_core | match | 94 devices and 17 ports match | layout | CI on 8ed4938 | met |
| LU.b, N+ farther than 20 um from a substrate tie, and the five wide-metal spacings | 0 | 0 each | layout | CI on 8ed4938 | met |
| junction areas that the kit computes for a 4 um hv PMOS | ±1% | 0% | schematic | CI on 8ed4938 | met |
| DRC of the divider | no violation | no violation | layout | CI on f79e0d2 | met |
| LVS of the divider | match | 583 devices and 15 ports match | layout | CI on f79e0d2 | met |
| the divider's LU.b and wide-metal spacing counts | 0 | 0 each | layout | CI on f79e0d2 | met |
| divider tap error at codes 0, 16 and 31, both ranges | ≤ 0.1% | 0.022% | slow | extracted divider | CI on f79e0d2 | met |

The core is 2207 um by 146 um (0.322 mm²), from `make layout`. The picture is generated by
`$PYTHON_EXE doc/plot_layout.py` from build/gds/ldo_core.gds.

![Layout of ldo_core](ldo_core_layout.png)

The divider is 351.4 um by 42.0 um (14,771 um² against its 16,000 um²), drawn by layout/divider.py
with its devices under its eight common-centroid cmim units. Its floor, ports, extracted VFB
capacitance and the hand calculation of its VSS and VOUT lines are in doc/divider_layout.md.

![Layout of the divider](divider_layout.png)

## Noise in the models

A short bench (device_noise in the datasheet configuration) checks what the kit's devices give in
ngspice's .noise. Each device is fed from an AC current source, and its output noise times its
input-referred noise is compared with 4kT.

| Device | Ratio to 4kT at 100 kHz | Note |
|---|---|---|
| rppd, 5 kOhm at 10 uA | 1.00 | 1/f noise with DC current, 6 to 11 times 4kTR at 10 Hz |
| rhigh, 1 MOhm at 1 uA | 1.01 to 1.03 | 1/f noise 30 to 120 times 4kTR at 10 Hz |
| sg13_hv_nmos, fully on, no drain current | 1.01 | positive at every corner |
| sg13_hv_pmos, fully on, no drain current | 1.00 | positive at every corner |
| sg13_hv_nmos as a tap-tree switch at 0.6 V, gate at the select rail | 1.01 | positive at every corner |
| sg13_lv_nmos, fully on | 1.02 to 1.03 | not used in the IP |
| sg13_lv_pmos, fully on | 1.88 | not used in the IP |
| sg13_hv_nmos with m=4 against four repeated instances | equal | the merged extraction carries m |

Both poly resistors make thermal and 1/f noise, and no hv switch shows the negative thermal noise
that some kits give a fully-on device, so the divider's tap tree does not make .noise read low. The
lv PMOS reads 1.88 times the thermal noise of its on-resistance with no drain current, which does
not matter here because no lv device is used.

## Curves

The plots below are generated and committed with their generator. `make datasheet
SIGNOFF_SPEC=FOLDER` runs the datasheet's own benches (datasheet/datasheet.toml) into
build/datasheet/ and then calls `python3 doc/plot_datasheet.py FOLDER build/datasheet
doc/datasheet`, where FOLDER is the spec folder of a whole run of signoff/mast_quiet.toml. The plots
here read the runs of CI on d6be6c8 (PSR, loops, trim) and the datasheet run (noise, load step,
dropout). The datasheet run is the three `signoff sim` commands of `make datasheet`, each run on its
own, on the circuits of 8ed4938. Its load-step waveforms give the same undershoot as CI (25.5 mV at
typical and 40.4 mV at fast). The model's PSR curves against the extracted core are drawn by `make
psr-curves` (doc/plot_psr_curves.py), and the trim-yield histogram by `make yield`
(yield/sweep.py, see doc/yield.md).

The dropout bench found no figure at 1 mA, slow, -40 C. Its operating point at 3.0 V, where the
sweep starts, came out with VOUT at 0.805 V, so the bench refused to measure. That solution does not
hold in a transient: the second_state bench started there returns to -0.02% of the target.

![Model PSR against the extracted core](psr_curves.png)

![PSR against frequency](datasheet/psr.png)

![Loop gains](datasheet/loops.png)

![Output noise](datasheet/noise.png)

![Load step](datasheet/load_step.png)

![Dropout against load](datasheet/dropout.png)

![Trim error](datasheet/trim.png)

![Trim yield of the model](yield_errors.png)
