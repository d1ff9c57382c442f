Design review
=============

Before any design work, concrete cases were worked through the plan by hand against the
requirements, and each fault that could be shown was recorded with its failing case. A
second reading of the plan added two cases (S1 and S2). The first release was then read
netlist by netlist, with its own decks rerun at tt and at the crossings (R1 to R5), and the
plan for the drawn core was read against the sign-off rules (P1 to P5). The three releases
as built were read again, with held-out runs and a small-signal check of the reference (R6
to R9), and so was the first part of the fourth release (R10 to R15). The plan for the
temperature-flat trim and the second channel was read against the built netlists (P6 to
P9). The table keeps each
failing case, its severity, the fix or the reason for none, and the test or run of this
project that covers it.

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
     - Trip points come from settled levels of a transient staircase (2, 0.2 and 0.02 mV)
       in normal mode and from operating points in test mode (dc sweeps until the fourth
       release's third part, then a window halved to a few µV), never from a fast ramp.
     - Benches trim, trimdac, hyst, psr and offset. runs/hyst_methods: at ff_hot and
       125 C the staircase and a held dc sweep agree within 0.011 mV on hysteresis and
       both trip points at codes 0, 16 and 31, and the trimmed trip point by staircase and
       by test-mode sweep within 0.009 mV on two samples.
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
     - sizing/comp_eval.sp. runs/delay_search: with the extracted core the delay bench at
       ss_cold is 21 % slower than the search's recorded delay (182.6 against 150.9 ns),
       outside the 10 % asked. The search deck's estimated loads on XA and XB (18 and
       14 fF) are below the extracted 31.3 and 28.7 fF. With those in the deck, its falling
       edge at code 31 is within 2.1 % of the bench. Listed in signoff/pending.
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
     - Bench trim (row trip_error). runs/mismatch: over 200 samples at tt with the
       extracted core, sigma 1.119 mV and worst sample 3.31 mV, within the budget.
   * - DR9
     - The 15 to 16 step swaps 15 units for 16, so its sigma is the unit's times the root
       of 31, which trim_step without mismatch cannot see.
     - serious
     - Quantisation budgeted with the MSB step's sigma at 6 % of an LSB or less, from long
       DAC units at low gm/I.
     - Row trip_error. runs/mismatch: over 200 samples at tt with the extracted core, the
       15 to 16 step has a sigma of 0.103 mV against the budget's 0.065 mV, and the
       largest step exceeds 1.2 mV in 34 samples (worst 1.343 mV). The unit would need
       about 2.5 times its area. Listed in signoff/pending.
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
     - hostrim_core is drawn, and signoff/hostrim.toml and signoff/hostrim_crossings.toml
       give it its layout, so every bench, trip_error and delay with their corners and
       samples included, simulates the extracted core.
     - Every row of signoff/hostrim.toml in CI (runs/signoff). DRC and LVS of the core in
       signoff/hostrim_core.toml.
   * - S2
     - IH and the tail from two resistor types that the corners move together. With
       opposite extremes, hysteresis at the end codes reaches 21 mV.
     - serious
     - Both currents come from res_high_po, 0.35 µm wide in the VGS/R branch and 0.69 µm
       in the core. The kit's res corners move both widths by the same factor, so no
       sign-off corner can split them (R5).
     - hostrim_bias netlist. Row hysteresis at every corner.
   * - R1
     - At 27 C with ss transistors and res and cap low, the largest trim step was 1.21 mV at
       1.62 V and 1.23 mV at 1.98 V. With ff transistors and res and cap high the range was
       15.11 and 15.28 mV. I_lsb followed the core current, which goes as 1/R, while gm1
       follows the tail only partly in moderate inversion.
     - serious
     - The DAC's reference current is the difference current of a replica of the pair
       (two fingers of the drawn finger width at four times the length, with an eighth of
       the tail) driven by a PTAT step of n·UT·ln 3. That current is gm1 times the step
       whatever the tail, the resistor or the inversion level, so the LSB is the step over
       eight units of the diode.
     - signoff/hostrim_crossings.toml in CI: rows trim_range and trim_step at ss with res and
       cap low and at ff with res and cap high, 27 C, 1.62 and 1.98 V, on the extracted core
       (runs/signoff). runs/crossings.
   * - R2
     - On a 10 µs supply ramp OUT was high for 0.2 µs at VDD near 1.3 V with VIN 40 mV
       below the trip point, a false power-good. The reference starts abruptly there and
       M7 turns on before the first stage has balanced.
     - serious
     - The buffer's first stage is a NOR with a hold node, held at VDD until a copy of M8
       discharges it through 0.8 pF once IBN carries current.
     - Bench channel counts wrong decisions from VDD = 0.6 V (rows function_tt, function,
       2 without the hold at tt on the schematic core). Bench startup prints the time OUT
       is high on a 1 µs ramp with VIN inside the hysteresis band and a 1 ms ramp with VIN
       40 mV below (row powerup_hold of the project's own) and the planted fault hold_gate,
       which holds OUT high for 1999 µs at tt with the extracted core.
   * - R3
     - After OUT rose, the supply current crept for 100 µs and followed the time-step
       ceiling, with OUT a few mV above VDD and no capacitor to hold that charge.
     - serious
     - Trapezoidal ringing on OUT, a stiff node. Every bench runs with Gear integration,
       set once in the configurations' [spice] options (doc/failures.md).
     - runs/step_ceiling: iq gives 19.72 µA with no ceiling and with 0.1 µs, and delay
       144.5, 145.1 and 145.1 ns at 0.5, 1 and 2 ns ceilings.
   * - R4
     - Each test-mode search at tt took 9 to 11 minutes, with 2.5 ns steps through 180 µs
       of 1 µV ringing at VIN and IBN, and set the length of CI.
     - minor
     - Taken then for the same ringing as R3 and mended by Gear. The four searches of a
       corner run as parallel processes, each in its own folder with one thread. That
       guess was wrong: the ringing near 80 MHz was most likely the unstable VGS/R loop
       of the hysteresis reference (R8), which Gear damps.
     - Bench sar at tt ran in 77 s in all. CI's printed time. The stability row (R8).
   * - R5
     - S2 said that the VGS/R resistor and the core's resistor have the same width. They are
       0.35 and 0.69 µm wide.
     - minor
     - S2 is corrected. The kit's res_high_po model scales the sheet resistance of body and
       heads of every width by the same factor at a res corner (±12.5 %), so the two
       resistors keep their ratio there and the width difference does not move the
       hysteresis between the res corners. The widths differ only in the heads' share (0.9
       and 1.1 %), the voltage coefficient and the random mismatch.
     - Row hysteresis at ss_cold (res high) and ff_hot (res low), and the hysteresis bench
       at the passive crossings in runs/crossings.
   * - R6
     - Power-up at tt on a 1 µs ramp with TRIM = 31 and VIN 5 mV below its rising trip
       point. The hold released on IBN alone while VBP still sat near VDD, so the DAC
       carried no current, the trip point was the untrimmed one, OUT rose at 2.5 µs and
       the hysteresis held it high for 1998 µs of a 2 ms run. At code 16 the DAC's two
       branches scale together, so no bench saw it.
     - blocking
     - The hold's release node charges only while two DAC unit twins outrun a copy of
       IBN, then a 0.6 pF gate capacitor adds about 8 µs (doc/failures.md).
     - Row powerup_hold at codes 0, 16, 24 and 31 with VIN 2 mV below each code's rising
       trip point, on 1 µs and 1 ms ramps, and row powerup_above at codes 0 and 31 with
       VIN 2 mV above it, at every corner. The planted fault hold_gate (twins' gates on
       VSS) fails row powerup_release.
   * - R7
     - The DAC reference drove the pair's replica with a PTAT step, so the LSB was
       proportional to absolute temperature (0.89 mV at ss and -40 C, 1.08 mV at tt, 1.36 mV
       at ff and 125 C) while the native offset hardly drifts. Trimmed against VREF - 15 mV a
       part landed on code 2 and read -4.32 mV at 125 C at tt and -4.46 mV at ss, and against
       VREF + 15 mV +4.38 mV at ss.
     - serious
     - The replica's gates sit across the top of a divider from a substrate PNP's emitter,
       whose base is lifted by a PTAT drop, with a PTAT current drawn from the divider. VEB
       and the PTAT parts cancel their slopes, and the ratio counts the replica's law. The
       LSB stays within 1 % of its 27 C value from -40 to 125 C (doc/failures.md).
     - Rows lsb_drift (±2 % at -40 and 125 C, every corner and both passive crossings) and
       trip_error_range (tester target VREF ± 15 mV, every corner, -40 and 125 C, 1.62 and
       1.98 V), with stretch rows at ±1 mV for it and for trip_error.
   * - R8
     - The VGS/R loop of the hysteresis reference had 42 dB of loop gain and a phase
       margin of about 0° at tt (crossover near 100 MHz). A 50 nA, 2 ns kick into its
       driving node grew into an oscillation under the trapezoidal rule at 20 ps steps,
       while the benches' Gear integration damped it.
     - blocking
     - A 46 fF gate capacitor on the driving node makes it the dominant pole: 63.9 to
       71.2° of margin, crossover near 23 MHz, hysteresis unchanged.
     - Row stability (locked) on the stability bench, which breaks each loop at a gate
       in place and applies double injection. runs/loop_kick: the kick now dies within
       30 ns.
   * - R9
     - A 50 µs supply dip to 0.9 or 1.0 V at code 16 with VIN 5 mV below the trip point:
       the reference kept IBN flowing, the hold stayed released, the comparator drove OUT
       high with its inputs above its supply, and the hysteresis kept OUT high after the
       supply returned.
     - blocking
     - A supply monitor in hostrim_bias raises UVLO below about 1.41 V at tt (1.354 to 1.454 V
       over the three corners from -40 to 125 C). UVLO forces OUT low and empties the hold's
       release capacitor, so each return of the supply waits for the DAC again.
     - Rows dip_hold and dip_recovery on the dip bench (dips to 0, 0.6, 1.0 and 1.2 V at
       codes 0, 16 and 31 with VIN 2 mV inside the band, at every corner), and row
       monitor_threshold (UVLO released below 1.55 V at -40, 27 and 125 C).
   * - R10
     - The hold's two twins were written out as 0.5 × 16 µm devices. With DR9's unit of
       two 0.5 × 20 µm sources in series each carried about 2.5 units, and at code 31 with
       VIN 2 mV below the trimmed rising trip point OUT was high for 1989 µs of 2 ms on a
       1 µs ramp at tt and 1987 µs at ss and -40 C (schematic core).
     - blocking for DR9's unit
     - The twins are instances of hostrim_dac_unit with the switch on, so the release
       follows any unit. With the stacked unit the 1 µs ramp then stays low at tt and
       ss_cold. Its 1 ms ramp at tt still latches near 1.375 V, where that unit's trip
       point at code 31 sits 2 to 3 mV low (doc/failures.md).
     - Rows powerup_hold and powerup_above, dip_hold and dip_recovery with VIN 2 mV
       inside the band, and row powerup_release with the planted fault hold_gate.
   * - R11
     - With the reference and the channel on separate supplies at tt, the shared reference
       drew 7.19 µA and a channel with its taps (IBN, the VBP diode and the VBH diodes)
       17.46 µA, so a dual would draw 42.1 µA before the flat LSB's branch, against the
       specification's 40 µA.
     - serious
     - The replica runs at a sixteenth of the pair, the VGS/R branch and its VBH diode at
       half their current, the start-up pull-up at half, and IBN at half with M8 at half
       of M7's W/L, and the monitor at half (doc/failures.md). The shared reference reads
       5.49 µA and a channel with its taps 15.35 µA.
     - Rows reference_current (7.0 µA) and channel_current (15.5 µA) on the split-supply
       bench; the locked supply_current row.
   * - R12
     - The stability bench judged a fixed list of two loops, so a second VGS/R loop added
       for the flat LSB would have gone unjudged, and Gear at 0.5 µs steps hides a 100 MHz
       ring.
     - serious
     - The flat step is built without feedback: the PNP is fed by a current and the divider
       is passive. The reference keeps two loops, the VGS/R loop and the beta multiplier,
       and the stability bench lists both.
     - Row stability. runs/loop_kick, rerun for the VGS/R loop at half current.
   * - R13
     - A trim code changed while OUT is in use, 15 to 16 with OUT high and VIN about 2.9 mV
       above the falling trip point at tt (5.4 mV at ff and 125 C), dips VBP by 12 mV,
       kicks the input and latches OUT low.
     - minor
     - TRIM is static in use, and the datasheet says so, with OUT masked for 10 µs after
       any change. Only the mid-scale change with OUT high latches beyond the one-LSB
       shift of the trip point, as far as 6.5 mV from the old code's falling trip point at
       ff and 125 C, and the disturbance is over within 0.25 µs at every corner.
     - The record-only glitch bench (runs/glitch, `make glitch`) at tt, ss_cold and
       ff_hot, for changes at mid-scale and at both ends, with OUT high and low. It gates
       nothing.
   * - R14
     - The supply monitor's threshold had a σ of 20 to 27 mV over mismatch, with 1.538 V
       at ss and -40 C, because its comparison ran at 1.44 to 1 rather than 2 to 1.
     - serious
     - A first fix, two NMOS VGS at mirrored core currents, cut σ to 6.3 to 7.9 mV, but
       its threshold fell to 1.22 V at ff and 125 C, below the 1.36 V that the beta
       multiplier's own K branch needs there, and the power-up row at 2 mV missed at code
       31. The monitor now compares pg with rs in a low-threshold PMOS pair whose pg side
       is eight times wider, so it releases once the K branch has n*UT*ln(8) of headroom
       and follows the pfet_01v8 VSG that the core needs: 1.354 to 1.454 V at the three corners
       from -40 to 125 C, σ 10.8 and 11.0 mV over 20 samples (doc/failures.md).
     - Rows monitor_threshold_samples and monitor_floor over 20 samples, and
       monitor_threshold at its nominal corners.
   * - R15
     - CI took 2360 s on eight cores. The faults took 977 s of it, mostly hold_gate,
       which reran the four-channel 2 ms startup bench at every corner.
     - serious
     - hold_gate aims at row powerup_release, one channel at code 31 on a 1 µs ramp for
       25 µs, which runs in under a minute a corner.
     - CI's printed time.
   * - R16
     - The supply-shift row ran code 16 alone, and the delay row named no input step,
       timing point or supply.
     - minor
     - Both rows name their conditions, with a note on the rest.
     - Not covered, since no other code, step or supply is run.
   * - P1
     - The core's configuration of kind analog, listing the other blocks with no layout,
       would fail its row on every run.
     - serious
     - The core is listed alone there, and its bench brings the other blocks in from ip/
       as plain subcircuits.
     - The row trim_step of signoff/hostrim_core.toml in CI.
   * - P2
     - Once the core is extracted, a fault that patches only the DAC's schematic reaches no
       simulation, and a layout fault with no build step never reaches the GDS.
     - serious
     - The DAC-weight patch changes the DAC generator, its output and the layout script
       alike, with a build that remakes both. The layout fault rebuilds the layout.
     - The faults check in CI (dac_weight, msb_drain).
   * - P3
     - A 1 ms supply ramp in the channel bench would run the controller in d_cosim past
       the 1 ms where it fails.
     - serious
     - The slow ramp's power-up check is in the startup bench, which ramps whole channels
       with TM low and no controller. The channel bench keeps its 10 µs ramp.
     - Row powerup_hold on the startup bench. Rows function_tt and function.
   * - P4
     - With XA inside the extracted core, the model bench could not measure the DAC's bit
       weights.
     - serious
     - XA is a labelled port of hostrim_core.
     - The model bench of the third release. LVS of hostrim_core in CI.
   * - P5
     - Drawing the core while the repairs still move its sizes would break LVS again and
       again.
     - serious
     - The repairs stayed out of the comparator and the DAC, whose netlists were frozen
       before drawing. The layout script reads its sizes from ip/.
     - LVS of hostrim_core in CI.
   * - P6
     - DR9's unit of two 0.5 × 20 µm sources in series was checked only at 27 C, and its
       overdrive is about 1.6 times today's, rising at 125 C.
     - minor
     - Check it with mismatch samples at codes 0 and 31 at 125 C before the array is
       redrawn; a wider unit keeps the step's σ with less overdrive.
     - Not covered yet: the next part of the fourth release draws the unit. Rows
       trip_error_range at 125 C hold today's unit.
   * - P7
     - In a dual, TM rising with TRIM0 = 31 switches 31 units of channel 0 off at once and
       kicks a shared VBP line, about 4 mV of channel 1's trip point at TRIM1 = 0.
     - serious
     - Each channel gets its own VBP and VBH diodes, fed from the shared currents.
     - Not covered yet: the crosstalk rows of the fifth release (pending second_channel).
   * - P8
     - In a dual, TM would gate the hysteresis of both channels, so channel 1 would lose its
       state inside the band during a search on channel 0.
     - serious
     - Each channel's TM port is driven by TM and its own select.
     - Not covered yet: the crosstalk rows of the fifth release (pending second_channel).
   * - P9
     - A dual at 44 µA would pass a row of 48 µA and miss the specification's 40 µA.
     - serious
     - The dual is held to 40 µA at tt with about 38 µA budgeted, and new reference
       branches stay near 1 µA.
     - Rows reference_current and channel_current today; the dual's supply-current row in
       the fifth release.
