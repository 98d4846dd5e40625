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
