Design review
=============

The plan was reviewed twice by reading only, against the specification and the locked limits: three
passes over ordinary operation, limits and mode changes, and the budgets recomputed, and then a second
reading of the plan. Every case below was worked by hand from the process specification. The table
says where each case stands in the first transistor-level build and which bench or test now covers it.
All results named here are schematic simulations at the corner given, run with ``signoff``.

Severity is given as the row that the fault would block or risk.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - VREF on the OTA's non-inverting input gives positive feedback at every condition.
     - blocks every row
     - VFB drives the non-inverting input and VREF the inverting one. G_I sources current into E when
       SENSE rises.
     - Every regulating bench at typical (``system``, ``psr``, ``load_step``). The phase-margin
       measurement refuses a loop with gain above 1 and the phase of positive feedback
       (``tests/test_measure.py::test_swapped_sign_fails``).
   * - 2
     - Nothing set R_EO, so the OTA's cascode output resistance put p_E near 10 kHz and left 12 to
       38 degrees at 0.1 mA.
     - blocks phase_margin_vloop
     - R_EO is an rhigh resistor of 2.5 MOhm to a replica of E's level that follows VIN.
     - ``loop`` at 0.1 mA in both ranges at every corner (phase_margin_vloop), and the project's row
       phase_margin_vloop_midload at 0.3, 1 and 3 mA.
   * - 3
     - A 20 uA follower leaves no G_I that keeps both loops above 45 degrees.
     - blocks phase_margin_iloop or phase_margin_vloop
     - Follower at 50 uA in moderate inversion. G_I near 4 uS.
     - ``loop``: the I loop at 20 mA at the slow corner and the V loop at 20 mA at the fast corner in
       the 1.2 V range (phase_margin_iloop, phase_margin_vloop).
   * - 4
     - At 0.1 mA the I loop never reaches unity gain, and at 20 mA it can cross twice.
     - blocks phase_margin_iloop as measured
     - The measurement gives 180 degrees with the peak gain where the loop stays below unity, and the
       smallest margin over all crossings.
     - ``tests/test_measure.py``: a loop of peak gain 0.2, band-pass loops with the worse crossing first
       and last, given in both frequency orders, and the swapped sign.
   * - 5
     - Capacitance from E to VSS and the pass device's C_gd leave a gate ripple error of 0.2 to 0.33,
       so PSR at 1 MHz falls to 40 to 44 dB.
     - risks psr_1mhz, model_agreement
     - C_E is a cmim capacitor from E to VIN, and the mirror's diode side carries a matching capacitance
       to VSS. G_I's output is mirrored from VIN.
     - ``psr`` at every corner on the schematic. The extracted core and the model's gate ripple error
       are not built yet (pending).
   * - 6
     - The sense mirror's drain near 0.1 V copies only part of the pass device's r_ds current, and PSR
       at 10 kHz falls to 56 to 63 dB.
     - risks psr_10khz
     - R_S runs from SENSE to VOUT, so the sense drain sits 0.1 V above VOUT.
     - ``psr`` at 10 kHz at every corner (psr_10khz).
   * - 7
     - At fast and 125 C the array leaks 3 to 14 uA, more than the divider draws, and VOUT rises.
     - blocks leakage_regulation
     - The follower takes G to VIN when E is at its top rail. output_sink draws current from VOUT in
       proportion once E passes a threshold near its top rail, so the loop still regulates.
     - ``leakage`` at 125 C in both ranges at every corner (leakage_regulation), and ``iq`` for the
       sink's idle current (quiescent_current).
   * - 8
     - At 3.6 V the level shifters, tree gates and StrongARM put 3.6 V across hv gates rated 3.3 V.
     - lifetime of the part
     - Level shifters, tree gates and comparator run from VCL, at most 3.0 V.
     - ``stress`` at 3.6 V, -40 and 125 C, no load and 20 mA, at every corner (the project's row
       gate_stress). Stress over power-up and the system run is not measured yet (pending).
   * - 9
     - With VLOGIC missing every tap is shorted and VOUT reaches 1.5 V, and with IBIAS missing VOUT
       drifts towards VIN.
     - hazard to the load
     - supply_monitor raises HOLD_L (1.2 V range at code 16) and HOLD_B (pass gate to VIN).
     - ``powerup`` in both supply orders at every corner (powerup_peak), and ``nobias`` (nobias_output).
   * - 10
     - The 1.2 to 1.8 V step drives the pass device to 0.5 to 1 A, VOUT overshoots, and a SAR started
       too early ends 3 to 5% low.
     - risks function_typical, function_corners
     - A 60 mA current limit through the sense path, output_sink while VFB is 3% above VREF, the system
       run at 20 mA, and the SAR started after settling.
     - ``system`` at every corner, with settle_1pct_us printed (function_typical, function_corners,
       settling_1pct).
   * - 11
     - The load-step estimate used the 0.1 mA crossover and gave 128 mV at fast and 125 C.
     - risks load_step_undershoot
     - Budget from the gate's travel through C_E and the droop held by the closed I loop, with G_I
       linear for the 0.1 V sense step.
     - ``load_step`` at every corner, both ESR ends (load_step_undershoot).
   * - 12
     - A long-channel follower at slow and -40 C leaves too little headroom for dropout.
     - risks dropout
     - Follower and pass devices at L of 0.45 and 0.5 um.
     - ``dropout`` at the slow corner, -40 and 125 C (dropout).

Second review
-------------

The second reading of the plan found four cases. Each was checked with the shortest run that shows it,
and the three that concern parts built here were fixed in the circuit or the bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Phase margin and rejection at 10 kHz were judged on schematics only, while wiring on E, G and
       SENSE can take the I loop from 50 to 40 degrees and leave PSR at 1 MHz above 40 dB.
     - risks phase_margin_iloop on silicon
     - Not built yet. Once ldo_core is drawn, its layout key goes into the models configuration, so
       the loop and psr benches of every row (phase_margin_vloop, phase_margin_iloop, psr_10khz and
       the project's mid-load rows) simulate the extracted core. The core's own analog configuration
       then carries psr_1mhz, psr_10khz and both phase-margin rows with the locked conditions.
     - Pending (``layout`` on signoff/pending).
   * - 2
     - The plan's current limit overpowered the OTA at E with about eight times G_I, which left the
       limit loop near 20 degrees at every start-up and range step.
     - risks function_typical, function_corners
     - The limiter steers the OTA's tail away through TSW behind a 2.7 kHz low-pass, so its own gain
       stays low.
     - The project's row phase_margin_limit (``limit_loop``, load above the limit, both ranges, both
       ESR ends, every corner).
   * - 3
     - With IBIAS missing at fast, 125 C and 3.6 V, array leakage charges an unloaded output towards
       VIN, because the output sink needs IBIAS and VCL.
     - hazard to the load
     - HOLD_B also turns on a 4 um pull-down from VOUT to VSS in output_sink that needs neither.
     - The project's row nobias_output (``nobias``, 3.6 V, 125 C, no load, every corner).
   * - 4
     - The system bench started at code 16 with an exact reference, so it passed even if the SAR never
       trimmed.
     - risks function_typical, function_corners
     - The system bench sets VREF 3% high (typical, fast) or 3% low (slow), so code 16 misses the
       limit by about 2.7%, and prints no final error unless DONE is asserted.
     - function_typical and function_corners, and the project's row sar_done (``system``).

Review of the first transistor build
------------------------------------

Runs on the first transistor build found eight cases, and the revised plan that answers them was read
again by a reviewer who had only the specification and the revised plan. That reviewer worked the
cases at the worst corner by hand, with a few device runs of the kit's models, and added four
findings (R1 to R4). Every figure in this table is from the schematic, run with
``signoff sim signoff/mast_quiet.toml BENCH --corner CORNER`` unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - PSR at slow and 2.7 V in was 26.6 dB at 1 MHz and 50.6 dB at 10 kHz. Below the clamp level
       VCL carries the whole input ripple, and the select shifters' outputs on the tap-tree gates
       couple it into VFB at about -21 dB.
     - blocks psr_1mhz and psr_10khz at low input
     - The six select shifters run from VSEL, a rail of their own behind two sections of 1 MOhm rhigh
       and 10 pF cmim from VCL, with a long diode from VCL that lets VSEL follow at power-up. The
       clock shifter and the comparator stay on VCL. PSR at slow and 2.7 V is now 54.8 dB at 1 MHz and
       63.0 dB at 10 kHz. VFB then still carried -60.5 to -65.2 dB of the input at 1 MHz through
       the OTA input pair's gate capacitance (with the OTA's input buffered by an ideal source, the
       same slow run read -80.8 dB). A capacitive divider at the string's ratio (5 pF over 10 pF,
       with 5 pF more switched in on the 1.2 V range) holds VFB to -85.1 dB at worst (fast) on the
       schematic. On the drawn core the bias line VBP, which ran between FD and E, added its own
       path through the tail source, and with VBP and VBN shielded by their quiet nets and VFB and
       VREF run between VSS guards the extracted core reads -83.8 dB at fast. Twice those capacitors gave -91.1 dB, but a trim step then took 44 us to settle within
       0.1 mV, where the SAR leaves 10 us.
     - The project's rows psr_1mhz_own_supply and psr_10khz_own_supply (``psr`` at each corner's own
       input), and vfb_coupling and vfb_coupling_3v0 (``vfb_coupling``).
   * - 2
     - A 0.2 Ohm short from 10 mA draws about 670 mA for 20 us and then 145 to 167 mA, because the
       limiter only steers the OTA's tail, behind a 2.7 kHz low-pass.
     - hazard to the part and its supply
     - An integrating limiter compares the sense voltage with VOUT + 0.30 V in two pairs (NMOS, and
       PMOS for a short), integrates on LIM with a 100 kOhm zero, and pulls E up through a sink on the
       OTA mirror's diode node. On the extracted core the short holds 61.2 mA at most steady and
       61.8 mA from 10 us (slow). Its own loop misses its margins on the extracted core (39.3 degrees,
       4.5 dB). Three retunes are recorded in the failure notes, and none met the margins without
       costing the short or PSR at 10 kHz, so this stays open.
     - The project's rows short_steady and short_peak_after_10us (``short``, every corner), and
       phase_margin_limit and gain_margin_limit, listed on signoff/pending with their figures.
   * - 3
     - The OTA's mirror was a simple mirror, where the specification names a PMOS cascode mirror on
       VIN.
     - departs from the specification
     - A self-biased cascode mirror. A 60 kOhm rppd resistor in the diode branch sets the cascode
       gates 0.3 V under the mirror gates, so no bias branch is needed and E still reaches about
       VIN - 0.25 V. A low-voltage cascode biased from its own diode on VIN was tried first and
       left the slow corner's operating point unsolved (see the failure notes). PSR at typical rose from 50.8 dB to 55.0 dB at 1 MHz
       on the schematic, and the leakage row at fast, 125 C reads +0.95% as before.
     - leakage_regulation, psr_1mhz and psr_10khz at every corner.
   * - 4
     - The loop bench rebuilt the core from its blocks, so it could never simulate a drawn core.
     - blocks phase-margin rows on the extracted core
     - ldo_core brings out SENSE, HP, GIN, GREF, LIN and LREF, ldo_top joins them, and ``loop``
       instantiates ldo_core and breaks the loops at those ports.
     - Every row of ``loop`` and ``limit_loop``.
   * - 5
     - No stability figure for vclamp's PG loop or the output sink's leakage path, no start-up row
       for vclamp or the supply monitor's rail, and no gain margins.
     - risks every row through an unshown oscillation
     - Gain margins are now printed beside every phase margin and held to 10 dB in the project's
       rows gain_margin_vloop, gain_margin_iloop, their mid-load rows and gain_margin_limit. The
       sink path has a loop-gain bench broken at the detector's E input and at VFB, at 125 C with
       no load. The PG loop has a step bench whose lobe ratios are held to 23.3%, the damping of a
       two-pole loop with 45 degrees, and it needed XCM at 1 pF to meet it. vclamp and the
       monitor's rail have start-up rows at slow and fast ramps.
     - The gain-margin rows (``loop``, ``limit_loop``) and the measurement's tests,
       phase_margin_sink, gain_margin_sink, phase_margin_leakage, gain_margin_leakage
       (``sink_loop``), vclamp_step_overshoot and vclamp_step_ringing (``vclamp_step``, tested in
       tests/test_step.py), vclamp_startup and monitor_rail_startup (``startup``).
   * - 6
     - Gate stress was read from operating points that converged only through ngspice's transient
       fallback.
     - lifetime of the part
     - The stress bench runs from zero (uic) over a power-up in both orders and a run at 3.6 V, and
       reads every MOS terminal from the saved nodes of the expanded listing. It shows the pass array
       at 3.600 V from gate to drain while HOLD_B holds the regulator with VIN first. Four attempts
       at the hold are recorded in the failure notes. The best held every device but iloop_gi's
       XMN2 under 3.3 V (3.3335 V at fast, 125 C) and was not kept, because other benches' operating
       points then settled in a limiting state. The stall at fast and -40 C was ngspice's step
       control in a latch's regeneration, mended with trtol=1 in the deck.
     - The project's rows gate_stress and hold_gate_stress (``stress``), listed on signoff/pending
       with their figures.
   * - 7
     - Converged operating points at 1.855 V and 2.18 V on the 1.8 V range could be latches.
     - risks every row
     - A bench holds VOUT at each level through 1 Ohm for 60 us and lets go. The output returns to
       within 0.6% at every corner, so neither state holds.
     - The project's row second_state_return (``second_state``, both levels, every corner).
   * - 8
     - In a clean clone ``make test`` stopped with "No module named pytest" and ``make typical``
       needed matplotlib, because only the CI script built the venv.
     - blocks the README's commands
     - Both targets build build/venv from requirements.txt (and install python3-venv where it is
       missing), and the CI script calls them.
     - The CI script on a clean clone with an empty HOME.
   * - R1
     - A budget of -80 dB from VIN to VFB at 1 MHz allows about 0.12 fF of rippling gate capacitance
       on a 133 kOhm divider node, and one minimum hv switch has 0.6 fF, so no sizing of the tree
       meets it while its gates sit on VCL.
     - blocks psr_1mhz at low input, costs the stretch row
     - The six select shifters run from their own rail behind two RC sections (case 1).
     - As case 1.
   * - R2
     - A limiter that is a transconductor into E cannot be both accurate and stable. To hold 60 mA
       within 10% its transconductance must reach about 220 uS, which with C_E alone crosses near
       210 MHz, and a capacitor on E large enough to stabilise it takes the I loop below the high-pass
       corner.
     - blocks the short-circuit rows, or PSR if the capacitor is taken
     - The limiter of case 2 integrates on its own inner node and works against the OTA tail's known
       10 uA.
     - As case 2.
   * - R3
     - Pass g_m grows 1.85 times from 20 to 60 mA, so an I loop set at 20 mA crosses near 1.1 p_BO in
       current limit.
     - risks phase_margin_iloop in current limit
     - The I loop at the limit keeps 81.4 degrees and 18.1 dB on the extracted core (fast), with G_I
       as it was. Just below the limit, with the V loop regulating, it has no row yet.
     - The project's rows phase_margin_iloop_limit and gain_margin_iloop_limit (``limit_loop``), and
       iloop_near_limit on signoff/pending.
   * - R4
     - A cascode bias set as VIN minus a fixed offset keeps the mirror saturated at slow, -40 C only
       by limiting E to about VIN - 0.46 V at fast, 125 C, which misses the follower's cut-off by
       about 120 mV.
     - risks leakage_regulation
     - The self-biased mirror of case 3 puts a resistor drop, not a fixed offset, between the gates,
       so the top of E is VIN minus two saturation voltages at every corner.
     - leakage_regulation at fast, 125 C, both ranges.

Review of the extracted-core build
----------------------------------

The build with the drawn core was read file by file and run again, and seven cases were found. The
floor of the drawn regulator was reviewed separately, and its findings D2 and D4, which concern the
divider and CI, are answered here with the divider drawn. Each case names the run that shows its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The system bench's script printed "settling margins not measured" and exited 0 when the SAR's
       settling margin before each decision could not be computed, and no row read the margin.
     - risks trim_error at slow, unseen
     - The script exits 1 when the margins cannot be computed, and the project's row
       sar_settling_margin holds the smallest margin to at least 1 us, over ten time constants of
       the comparator's 20 kOhm, 4 pF input filter. In the clean-clone
       CI run on f79e0d2 the smallest margins were 3.29, 2.12 and 4.15 us at typical, slow and fast.
     - sar_settling_margin (``system``, every corner), and tests/test_system_post.py, whose run
       with two decisions before DONE fails.
   * - 2
     - The flow bench wrote into the project's build/flow, outside its run folder.
     - benches sharing results
     - flow/run_flow.py copies the flow's configuration into $SIGNOFF_DIR/flow and runs there.
       ``signoff sim signoff/mast_quiet.toml flow --out build/try_flow -j 1`` wrote only under
       build/try_flow and read 0.449 and 0.186 ns of slack with no routing violation. The synthesis
       that ``make rtl`` runs into build/flow_synth stays, because it builds the gate-level netlist
       that the system bench co-simulates, so it is a build product read by no other bench.
     - flow_slack_slow, flow_slack_fast, flow_route_violations and flow_derate (``flow``).
   * - 3
     - Gate stress at 3.6 V in: with VOUT at VSS an off pass device has the whole gate level from gate
       to drain, so no hold state of a single-device pass array keeps it under 3.3 V.
     - lifetime of the part, out of reach
     - No fix in the circuit, because a stacked pass device would add a device drop to the dropout
       row (260 mV against 300 mV at slow, -40 C). The analysis and four attempts are the rows'
       out_of_reach reason, and the datasheet's absolute ratings list the off-state stress of the
       pass array and the bias mirrors.
     - gate_stress and hold_gate_stress (``stress``), printed as unmet with 3.600 V.
   * - 4
     - ``make typical`` stopped at its plot with "expected 16 columns, got 18", because
       doc/plot_system.py read eight traces where the deck writes nine, and the committed plot
       showed an earlier design on the schematic core.
     - blocks the README's main command
     - The plot script takes the trace names from the deck's own wrdata line. ``make typical``
       on commit 066ddea ran the system bench on the extracted core and divider and redrew
       doc/system_typical.png in 504 s.
     - tests/test_plot_system.py, with a trace file carrying an extra column.
   * - 5
     - The datasheet gave neither the short's first microseconds nor a moderate overload.
     - an integrator cannot size the supply
     - A datasheet bench, benches/limit_transient.sp, steps the load onto a 0.2 Ohm short from 10 mA
       or adds 22 Ohm to a 20 mA load, and prints the peak input current, the time above 100 mA,
       the charge of the first 10 us and the time until the current stays within 5% of its final
       level. ``signoff sim datasheet/datasheet.toml limit_transient --corner typical,slow,fast`` on
       the circuits of 51e57ea gave 664, 334 and 1,277 mA peaks, 2.96, 6.83 and 1.04 us above
       100 mA and 1.48, 2.13 and 1.21 uC, and for 22 Ohm a 104.6 to 109.2 mA peak settling to
       59.4 to 61.9 mA within 25 to 70 us. The figures are in the datasheet's section "Current
       limit".
     - ``limit_transient`` in datasheet/datasheet.toml (``make datasheet``), outside CI.
   * - 6
     - phase_margin_vloop at fast, 20 mA, 1.2 V range and 10 mOhm read 180.00 degrees and passed,
       from a V loop whose peak gain was 5.6e-5. The bench checked regulation at its own op, but
       the ac run solved its operating point again and landed with VOUT at -0.65 V. The same
       re-solved points voided 2 of the 12 runs at 55 mA.
     - a locked row met without holding
     - Every ac run of loop, sink_loop, psr, core_psr and vfb_coupling keeps its operating point
       (``option keepopinfo``) and checks that state, not a separate op, through
       benches/lib/checked_ac.sp, with one retry from source stepping before the run fails. The
       loop breaks switch by their ac values only, so every ac run solves the same DC circuit.
       loop_post.py fails a loop that should have gain and never reaches unity, with its peak gain
       printed. The fast case now reads 66.8 degrees with a peak gain of 8,448, and all 12 runs at
       55 mA have values (V loop 62.0 degrees and 20.5 dB at worst), from
       ``signoff sim signoff/mast_quiet.toml loop`` at each corner. Not mended:
       ``psr --corner typical,slow,fast --samples 8`` still finds no regulated operating point in 4
       of 24 draws (57.4 to 60.4 dB in the other 20), where every DC method fails and ngspice's
       transient fallback stops with the limiter's integrator engaged. No row has samples on psr,
       so no row is voided, and the failure notes keep the three draws and the attempt at a longer
       fallback.
     - phase_margin_vloop and every loop row, tests/test_loop_post.py (a dead loop fails) and
       tests/test_checked_ac.py (a missed, unkept or failed operating point stops the run).
   * - 7
     - The steady short current spread with mismatch: 56.8 to 73.9 mA at slow over eight draws
       (61.2 mA without mismatch), five draws above the 66 mA of short_steady, so the rows held only
       at the nominal draw.
     - breaks short_steady under mismatch
     - yield/limit_spread.py switches the kit's mismatch on one device group at a time and finds the
       limit from a DC sweep: 8.6 of the 9.4 mA sigma at slow comes from the limiter's summing
       mirrors, which carry 0.25 uA in weak inversion. Three sizings are recorded in the failure
       notes. The third (degenerated and bypassed mirrors, larger tails and threshold device) held
       every sample between 55.7 and 61.8 mA at slow, but the locked row psr_1mhz_core then found no
       operating point at slow, so it was not kept. The project's row short_steady_mismatch holds
       eight fixed-seed samples at slow to 66 mA and is on signoff/pending, and the datasheet gives
       the spread.
     - short_steady_mismatch (``short``, eight fixed-seed samples at slow), listed on
       signoff/pending, beside short_steady and short_peak_after_10us at every corner.
   * - D2
     - At 2.7 V in, VCL follows VIN and vclamp's 15 pF plate returns about 88 uA per volt of ripple at
       1 MHz. VFB sits at two thirds of the divider's VSS through XCBOT, so a shared VSS of 0.6 to
       1.3 Ohm would use the whole -80 dB budget, and a capacitance-only extraction shows no drop.
     - breaks the VIN-to-VFB budget
     - The string's bottom, XCBOT's lower plates and VFB's guards return on their own 1.7 um Metal4
       line, apart from the substrate ties, joined to them only at the regulator's VSS pin (LVS
       takes the two pieces as one net through ``joined``). Worked by hand from the drawn widths and
       the kit's 88 mOhm/sq (at most 103 mOhm/sq, +3500 ppm/K), the line has 7.3 Ohm from the pin to
       the string's bottom (11.5 Ohm worst at 125 C) and 18.2 Ohm end to end. vclamp's 88 uA per
       volt through the first segment would give 88 uA × 7.3 Ohm × 2/3 = 425 uV per volt on VFB
       (-67 dB), which is why the line carries no other block's current. Its own current, the
       string's 3.0 uA and about 24 nA per volt through XCBOT, moves VFB by less than -125 dB. The
       shared join at the pin may have at most 0.62 Ohm in phase with today's coupling, or 1.3 Ohm
       in quadrature, which the top's layout must hold.
     - The hand calculation in doc/divider_layout.md, section "Resistance of the VSS and VOUT
       lines", and vfb_coupling and vfb_coupling_3v0 on the extracted divider and core: -83.92 and
       -83.90 dB at fast (``signoff sim signoff/mast_quiet.toml vfb_coupling --corner fast``), and -83.92 dB in
       the clean-clone CI run on f79e0d2.
   * - D4
     - Each drawn block in a configuration of its own would add DRC, LVS and extraction in series to
       CI, taking it past 30 minutes once every block is drawn.
     - misses the 30-minute CI aim
     - The drawn leaves share signoff/blocks.toml, whose whole run (DRC, LVS, extraction, the ratio
       bench at three corners, the kit-rule counts and the floating-plate fault) took 17.6 s on two
       cores with the divider. .ci/run runs signoff/mast_quiet.toml on 7 cores and the block
       configurations one after another on the eighth beside it, each timed in the log. In the clean-clone CI run
       on f79e0d2 the block configurations took 29 s and 347 s and signoff/mast_quiet.toml 2941 s,
       2991 s in all, over the 30-minute aim: the divider's extraction doubles the time of every
       whole-regulator transient (1432 s in all on 0106825 with the divider's schematic). The run on
       3768f30 took 3067 s, exit 0. This stays open, listed as ci_time on signoff/pending.
     - CI time and each configuration's time in the README.

Review of the datasheet's statements
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - SAR margin measured against VOUT at each decision, not the code's settled level; stress
       omitted XMS7's nearly full input from drain to source.
     - misleads users
     - Datasheet, README and the row's description restated.
     - none
