Design review
=============

Before any design work, concrete cases were worked through the plan by hand against the
requirements, and each fault that could be shown was recorded with its failing case. A
second reading of the plan added two cases (S1 and S2). The table keeps each failing case,
its severity, the fix or the reason for none, and the test or run of this project that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A ramp of 1 mV/µs lags the trip point by 0.4 to 2 mV, so hysteresis at ff and
       125 C reads over 20 mV and the trip error budget is exceeded.
     - blocking
     - Trip points come from DC sweeps (0.02 to 0.05 mV near the trip) on the right
       branch, never from a fast ramp.
     - Benches trim, trimdac, hyst, psr and offset. The two-method comparison at ff_hot
       is not run yet (pending).
   * - DR2
     - The atanh law makes the end step the mid-scale LSB over 1 - x². A 1.15 mV
       mid-scale LSB gives 1.21 to 1.24 mV at the ends.
     - blocking
     - Mid-scale LSB held at 1.00 to 1.10 mV, and the step judged at its largest.
     - Bench trimdac (rows trim_step, trim_range) at every corner and supply.
   * - DR3
     - M8 had no current feed, and the search used an ideal IBIAS, so its delays at the
       corners were wrong by the reference's own spread.
     - blocking
     - hostrim_bias delivers IBN into M8. The search simulates the reference as
       transistors and sets IBIAS through its output device's width.
     - sizing/comp_eval.sp. The delay bench at ss_cold against the recorded search
       delay (pending).
   * - DR4
     - A hysteresis enable taken from CO would switch IH on while OUT is low and make the
       channel oscillate in the band.
     - serious
     - Polarity fixed. hostrim_buf has three stages. hostrim_hyst takes OUT and TM.
     - Bench channel, slow ramps counting every OUT edge (rows function_tt, function).
   * - DR5
     - At code 31 with hysteresis on, the injected currents leave the load mirror 6 % of
       its current.
     - serious
     - Injected currents held at or below 0.6 of the tail. The sizing cost has a
       fourth penalty on that share (feasible 0.5, acceptable 0.6).
     - Benches delay and hyst at codes 0, 16 and 31. sizing/comp_eval.sp prints the share.
   * - DR6
     - A PTAT hysteresis set to 14 mV at 27 C spans 10.9 to 21.3 mV over temperature and
       code.
     - serious
     - IH is a VGS/R current plus a share of the core current, summed in the VBH diode, so
       it drifts less than the tail.
     - Bench hyst at -40 and 125 C at every corner (row hysteresis).
   * - DR7
     - With a window of twice the 1 LSB delay, a trial 0.2 to 0.4 mV from its trip point is
       sampled before OUT changes, and the search ends one code off.
     - serious
     - W = 64 TCK cycles at 1 MHz.
     - Bench sar with a threshold 0.1 to 0.3 mV from a trip point (row search_code). The
       delay bench prints the delay at 0.05 LSB.
   * - DR8
     - The worst of 20 samples is only a 2.3 sigma event, and a 3 sigma sample at 2 mV
       needs a correction that drifts 2 mV at 125 C.
     - serious
     - Untrimmed sigma held at 1.2 mV or less. The sizing cost's offset penalty is
       feasible at 1.0 mV, with coefficients from a recorded mismatch run.
     - Bench trim (row trip_error). The 200-sample offset run is not made yet (pending).
   * - DR9
     - The 15 to 16 step swaps 15 units for 16, so its sigma is the unit's times the root
       of 31, which trim_step without mismatch cannot see.
     - serious
     - Quantisation budgeted with the MSB step's sigma at 6 % of an LSB or less, from long
       DAC units at low gm/I.
     - The 200-sample trimdac run is not made yet (pending). Row trip_error.
   * - DR10
     - On a 1 ms ramp the reference is settled before VDD reaches 90 %, and a reference
       stuck at zero settles to its leakage and passes.
     - serious
     - The figure is the last exit from the 5 % band after t90, against the larger final
       current of the two ramps. A dead reference prints the run length.
     - Bench startup (row startup) and the planted fault that removes the start-up device.
   * - DR11
     - A planted fault aimed at trip_error reruns 240 samples.
     - minor
     - Faults aim at trimdac, hyst, psr or startup.
     - The CI time printed by .ci/run.
   * - S1
     - trip_error and delay are binding on extracted transistors, but the plan runs them
       only in the configuration of kind models, on schematics. A routed core adding
       30 ns at XA and XB would pass unseen.
     - serious
     - The drawn core's configuration of kind analog must run the trim and delay benches
       on the whole channel with the extracted core in place, at the locked corners and
       samples.
     - Not built yet: listed in signoff/pending until the core is drawn.
   * - S2
     - IH and the tail from two resistor types that the corners move together. With
       opposite extremes, hysteresis at the end codes reaches 21 mV.
     - serious
     - Both currents come from res_high_po. The VGS/R branch and the core's resistor are
       the same type and width, so no sign-off corner can split them.
     - hostrim_bias netlist. Row hysteresis at every corner.
