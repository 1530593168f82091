Design review
=============

The plan was reviewed before design work started, and a second reading of the plan against the
specification added four cases. The table keeps each failing case, its severity, what was done and
the test or run that covers it. Rows whose test is not built yet are listed in ``signoff/pending``
under the key given in the last column.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - R1 = 4 R2 taken from the VGS slope at a fixed current. M1 carries the PTAT current, so its
       VGS falls more slowly and the untrimmed box reaches several hundred ppm/C, beyond the slope
       trim.
     - serious
     - R1/R2 is set from the slopes of VGS1 and of dVGS at the diode's own current, solved with the
       mirror gate held where the slope tap equals node A. rppd is used for every string.
     - ``core_tc`` bench at each corner (prints both slopes and the best ratio); ``tc_trimmed`` on
       40 samples at every corner
   * - 2
     - Trim switches in series with R2 and R3 with gates on VDD make Vref follow the supply
       (37 dB at ss_cold), and larger switches leak at ff_hot.
     - serious
     - Both trims select taps that carry no current to the output: a sense tap on R2 into the
       ota_p input, and a Kelvin force and sense tap on R3. Trim pins are driven from the VDD pin
       through 1 kOhm in every bench.
     - ``psrr`` at the nominal codes and the four code corners; ``trim`` at 1.0 and 1.3 V;
       ``tc_trimmed`` at ff_hot
   * - 3
     - A magnitude range symmetric in R3 cannot lift a fast part that reads 15% low to 445.5 mV.
     - serious
     - Range -13.8% to +19.1% of R3 at code 13, in 31 steps of 1.06%.
     - ``trim_reach`` at every corner; ``vref_trimmed`` on 40 samples; the trim bench prints the
       chosen codes
   * - 4
     - With 70 dB of loop-1 gain and MP3 in weak inversion the DC rejection is 53 dB.
     - serious
     - ota_p is a two-stage amplifier. The loops bench gives a DC core-loop gain of 100 to 111 dB at tt over 1.0 to 1.3 V.
     - ``psrr`` at 1.0, 1.2 and 1.3 V at every corner; ``loops`` prints the DC loop gain;
       ``ota_p`` prints the amplifier's own gain
   * - 5
     - The output pole gives only 8 dB at 100 kHz against the 17 dB of gm3 R3, so pin ripple
       reaches Vref amplified.
     - serious
     - 15 pF of cap_cmim on VREF behind the sense tree, and loop-1 gain at 100 kHz. Every transient
       bench runs with the ripple on. The filter is bounded by its settling at ss_cold (second reading,
       case 2), so the 100 kHz rejection misses its stretch row; see the results table.
     - ``startup`` with ripple at both temperature ends; ``psrr_100k_db`` beside ``psrr_dc_db``;
       ``ripple_mv`` in the whole bench
   * - 6
     - F drawn between MPC1 and A makes ota_n ask E to fall below VREF, so it rails.
     - moderate
     - F is the drain of MP1, E the drain of MP3, and the ota_n output falls when E rises above F.
     - ``pm_cascode_loop`` and ``psrr_dc``; the whole bench prints E - F
   * - 7
     - A slope fit that zeroes the 27 to 85 C chord moves the curvature vertex and doubles the box.
     - moderate
     - The procedure aims the chord at a target from characterization, and the trim bench prints it.
     - ``tc_trimmed``; unit test of the chord fit with a known parabola
   * - 8
     - A reading off by 5 mV passes any plausibility window, and the slope was never refitted
       after the magnitude moved.
     - serious
     - Each reading is taken twice and must repeat within 0.3 mV, the slope change per code is
       checked in sign and within 30%, both codes are re-measured and the slope refitted once, and
       a code out of range is rejected.
     - unit tests of the procedure with missing, non-numeric, unrepeatable, implausible and
       wrong-sign readings; the trim bench on 40 samples
   * - 9
     - At ss_cold below 40% of the operating current the ota_p offset decides the direction, so a
       release at a third of nominal can fall back to zero.
     - moderate
     - The injector compares VA with a replica diode and releases with hysteresis.
     - ``make startup-samples``: the startup bench at ss_cold, -40 and 85 C, on the 40 mismatch
       samples, recorded in doc/startup_samples.rst

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A slope refit after the magnitude fit moves Vref at 27 C by a slope step (about 2.4 mV),
       and the procedure returns the codes without fitting the magnitude again.
     - serious
     - When the refit changes the slope code, the magnitude code is chosen again from the
       slope-code sensitivity measured at 27 C, Vref is confirmed at 27 C with the final codes, and
       no code is returned outside 445.5 to 454.5 mV.
     - unit test of the procedure with a part whose refit moves the slope code; ``vref_trimmed``
   * - 2
     - With the filter on the force node, ripple on the force switch gates modulates their
       resistance, which is in series with R3 at 100 kHz.
     - serious
     - The filter is on VREF behind the sense tree, which carries no current. Its size is bounded by
       settling: at ss_cold, -40 C, 1.0 V the sense switches sit below threshold, and the filter
       charges through them and through R3 below the tap. The sense switches are 1 um NMOS and 2 um
       PMOS halves and the filter 15 pF (see Design failures, Output filter charged through the sense
       tree, and Ripple outside the start-up band at ff_hot).
     - ``psrr_100k_db`` at every corner; ``startup`` and ``start_op_error`` at ss_cold
   * - 3
     - The start-up row passes a part that settles in a wrong state, because settling is measured
       against the final value alone.
     - serious
     - The startup bench prints whether the injector released and how far the final Vref lies
       from the released DC operating point at the same corner, temperature and codes, and both
       are rows of the project's configuration.
     - ``startup`` rows ``start_released`` and ``start_op_error``
   * - 4
     - MAG 31 with the high slope code at ss_cold 1.0 V lifts the force node to about 0.67 V, and an
       NMOS force switch then has almost no gate drive.
     - serious
     - The force switches are complementary, and the PMOS half, its well on X, carries the current
       at ss_cold. The cascode bias diode is widened so that E sits 0.22 V below the pin at ss_cold. The table
       below gives the stack at ss_cold, -40 C and 1.0 V.
     - ``psrr`` and ``loops`` at the four code corners at ss_cold. In the run of the README's
       table the rejection at ss_cold is 65.8 to 92.8 dB over all code sets and supplies, and the
       core loop keeps 58.0 to 67.4 degrees there.

Headroom at ss_cold, -40 C, 1.0 V, from DC operating points of the ``psrr`` bench's circuit with
the core's schematic (the whole circuit on the rectifier model, 0.994 V at the pin), one a code set,
for the circuit with the widened mirror, the denser diodes and the magnitude range of -14.6% to
+20.3%. The force tap is read as VREF, which the sense tree ties to it without current. MP1 to MP3
keep about 200 mV, against a VDSsat of 144 mV:

.. list-table::
   :header-rows: 1

   * - Codes (SLOPE, MAG)
     - Force tap (mV)
     - Force node X (mV)
     - Force tree drop (mV)
     - E (mV)
     - VSD of MPC3 (mV)
   * - 8, 13
     - 486.5
     - 549.3
     - 62.8
     - 792.5
     - 243.2
   * - 0, 0
     - 388.7
     - 539.6
     - 150.9
     - 798.0
     - 258.4
   * - 0, 31
     - 547.4
     - 571.9
     - 24.5
     - 798.0
     - 226.1
   * - 15, 0
     - 442.6
     - 547.5
     - 104.9
     - 787.1
     - 239.6
   * - 15, 31
     - 623.4
     - 634.1
     - 10.7
     - 787.1
     - 153.0

Review of the first cut
-----------------------

The first cut was read against the specification with its full sign-off run, a clean-clone CI run,
the trim bench on a second sample set at ff_hot and small-signal runs of the loops bench's circuit.
A later reading of the work orders that follow added cases 19 to 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 10
     - At ss_cold the return ratio at the ota_p output read -180 degrees at 1 mHz, because the
       rectifier's 500 Ohm closes a second loop from the ota_p output stage through the pin into
       the mirror sources, which the break does not cut. A low reading at 1.3 V came from an
       operating point in which the injector had not released.
     - serious
     - Each loop's return ratio is taken with the pin held for small signals (a supply-driven run
       subtracted from each injection run), and the closed loops on the rectifier are shown by
       current steps into PG and into the MPC3 gate. See Design failures, Core loop read at
       -180 degrees at ss_cold.
     - ``loops`` at every corner, supply and code set; ``steps`` rows ``step_core_ring`` and
       ``step_cascode_ring``
   * - 11
     - The M2 diodes had 73 mV of VGS at ff, 85 C, which bent Vref above 50 C (156 ppm/C after
       trim on one sample).
     - serious
     - Diodes twice as dense (2 um by 11 um), with M2 at 100 mV at ff, 85 C, and R1, R2, R3 and the
       chord points set again. Denser diodes shrink the CTAT slope beyond the slope trim's range
       (Design failures, Diode drain voltage at ff_hot).
     - ``core_tc`` prints ``vgs2_hot_mv``; ``tc_trimmed`` on 40 samples at every corner
   * - 12
     - The startup bench ran the nominal codes only, and at ss_cold, -40 C with SLOPE 0 the
       injector never released.
     - serious
     - The startup bench runs the nominal and the four corner codes. The comparator now senses a
       full copy of M1 against a lighter replica, so that the injecting state has no solution at
       the operating point (Design failures, Injector held on at the operating point).
     - ``startup``, ``start_released``, ``start_op_released`` and ``start_op_error`` at five code
       sets; ``make startup-samples``
   * - 13
     - The effect of the 100 GOhm node shunt was stated at tt only.
     - minor
     - Runs with and without it at ss_cold and ff_hot.
     - ``make shunt``, recorded in doc/shunt.rst
   * - 14
     - The irregular cells vref_ota_p, vref_ota_n and vref_start are typed out by generators.
     - moderate
     - Their sheets are drawn by hand, with netlists equal to the typed ones.
     - every bench at tt on both sets of netlists (the README, Schematics and logic)
   * - 15
     - The rejection at 100 kHz is 9.9 to 20.8 dB (the ``.ci/run`` of f4f4f53), under the stretch
       row.
     - minor (stretch)
     - Not raised: a larger filter or more loop-1 bandwidth would take the start-up margin at
       ss_cold, -40 C, where the worst mismatch sample settles in 79.6 us of the 100 us
     - ``psrr_100k_stretch``, printed
   * - 16
     - The trim bench took 18 to 70 s a sample, because every code pair needed an operating point
       from scratch.
     - moderate
     - The first reading powers the part up and settles in a transient; every later reading is an
       operating point by Newton from nodesets of that settled state, at the new codes, and a dc
       sweep of temp for 85 C; a reading that Newton cannot reach settles in a transient (Design
       failures, Trim readings held at the seed's codes). The sweeps after the trim start from
       nodesets of the trimmed state.
     - the CPU table in the README; the CI time of each landing
   * - 17
     - At the crossing of ff transistors with wcs passives at 85 C the untrimmed output lay at the
       top of the magnitude range and the fitted slope code beyond 15.
     - serious
     - The ranges are checked at the crossings; a miss is mended or listed.
     - ``make crossings``, recorded in doc/crossings.rst
   * - 18
     - On mismatch samples the DC rejection fell to 48 dB, because MP1 to MP3 ran in the linear
       region at 1.0 V.
     - serious
     - The mirror is 8 um by 8 um, 57 mV over its VDSsat at ss_cold, 1.0 V, with the ota_p
       compensation following its gate load (Design failures, Mirror in the linear region at
       1.0 V).
     - ``psrr_dc_mismatch`` on 10 samples at every corner and supply
   * - 19
     - Records made before the sizes settle prove nothing about the final circuit.
     - serious
     - The loop measurement, the mirror and the diodes were settled first, and the records are
       made from the final netlists with the extracted core.
     - the runs named in doc/crossings.rst and doc/startup_samples.rst
   * - 20
     - The new rows and the extracted core add CPU time to a CI whose trim bench already took
       88 CPU minutes.
     - serious
     - The trim bench was made faster first, and the README gives the CPU time of every bench.
     - the CI time of each landing
   * - 21
     - A planted fault inside vref_core is followed by the model, and once the core is drawn a
       schematic patch does not reach the simulated netlist.
     - serious
     - The model's fault sits where the whole circuit sees it and the block runs do not (the MAG
       bus reversed in vref_top).
     - the model's ``[[fault]]``, caught by ``model_agreement`` at 71 to 82 mV
   * - 22
     - One passing and one failing layout per rule cannot catch a script that applies one spacing
       to every layer, ignores the run length or measures LU.b from the nearest edge.
     - moderate
     - Cases just inside and just outside each spacing, width and run condition, and a long N+
       strip, built from coordinates at test time.
     - tests/test_rules.py
   * - 23
     - At ss_cold, -40 C, 1.0 V a third equilibrium holds at about 2.4 uA and above: TAP falls
       below node A and vref_ota_p keeps PG low (sample 27, 58.8 uA from the pin).
     - serious
     - Matched 15 nA pull-downs from NBIAS on both first-stage outputs of vref_ota_p, so that the
       driver lets PG rise once the pair starves (Design failures, High-current state at ss_cold,
       -40 C on three samples). The state itself ended with row 29.
     - ``make startup-samples``, recorded in doc/startup_samples.rst; ``start_op_released`` and
       ``start_op_error`` at five code sets
   * - 24
     - At ss, -40 C, 1.0 V with bcs passives the core loop kept 48.4 degrees at SLOPE 15: the bcs
       corner shrinks the Miller capacitor and the nulling resistor of vref_ota_p together.
     - serious
     - Nulling resistor 63 kOhm and Miller capacitor 3.6 pF (Design failures, Core loop margin at
       the slow, cold crossing with bcs passives).
     - ``make crossings``, recorded in doc/crossings.rst; ``pm_core_loop`` at every corner
   * - 25
     - The gate tunnelling of the trim switches with their gates on VDD follows the supply into R2
       and R3; with psrr_dc_mismatch at every corner, ff_hot sample 2 gave 54.5 dB at 1.3 V on the
       extracted core.
     - serious
     - Every switch gate is driven from VTRIM, one VSG above X, through two inverters a bit; the
       pins reach only the first inverters (Design failures, Trim switch gates followed the
       supply).
     - ``psrr_dc`` and ``psrr_dc_mismatch`` at tt, ss_cold and ff_hot
   * - 26
     - The NMOS bias sinks keep 0.3 to 0.45 of their current per volt as gds, so vcp and the
       amplifier bias follow VDD, and on mismatch samples the mirror's gds mismatch and the amplifier
       offsets turn that into a supply dependence of Vref.
     - serious
     - MPB is 11 um long, which gives the mirror 69 mV over VDSsat at ss_cold, 1.0 V. Self-cascoded
       sinks fixed the dependence but opened a start-up state and were taken out (Design failures,
       Bias currents followed the supply on mismatch samples).
     - ``psrr_dc_mismatch`` on 10 samples at tt, ss_cold and ff_hot
   * - 27
     - With a supply ramp of 1 ms at ss_cold, 1.0 V the core can stay in a state with the injector on
       and the core at a third of its current, where loop 1 sees its tap on node A through the
       resistors alone. The start-up bench ramps in 10 us and does not reach it.
     - serious
     - MINJ is 10 um long instead of 20 um, which lifted the samples that stayed there (3 and 4 of
       the ten at ss_cold, and sample 4 before the trim rail). MPB stayed at 11 um, since at 12 um a
       1 ms ramp left sample 5 in the high-current state of row 29.
     - ``slow_ramp_op_error``; ``make slow-ramp-samples``, recorded in doc/slow_ramp_samples.rst
   * - 28
     - psrr_dc_mismatch at three corners adds 60 runs of the psrr bench to a CI that already took
       202 CPU minutes.
     - serious
     - The psrr, loops and steps benches power the part up once a run and solve every code set by
       Newton from nodesets at that point (tb/seeded_bench.py); the trim bench settles only its
       first reading in a transient and takes the others as operating points. The ``.ci/run`` of
       f7fd174 took 29.0 minutes on 8 cores and 196.3 CPU minutes, against 30 and 200, with the
       figures of every row as before (the README's CPU table).
     - the CI time of each landing
   * - 29
     - A 1 ms ramp to 1.05 V at ss_cold left sample 23 at 966 mV: the NMOS-only slope tree
       clipped TAP under node A.
     - serious
     - PMOS halves in every slope switch, wells on VTRIM.
     - ``slow_ramp_op_error``, ``tap_over_a``; ``make slow-ramp-samples``
