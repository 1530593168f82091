Crossings of the corners
========================

The sign-off corners pair the slow process with the cold end at 1.0 V and the fast process with the
hot end at 1.3 V, with the passives at the matching extreme. The crossings below pair them the other
way. Every bench of the configuration runs once at each crossing, at that crossing's supply and
temperature, except the psrr bench, which runs at 1.0, 1.2 and 1.3 V, and the trim bench. The trim
bench trims the nominal sample at 27 C and 1.2 V and sweeps it over temperature and supply itself,
so only the process and the passives of a crossing act on it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors, capacitors
     - Supply (V)
     - Temperature (C)
   * - ss_hot
     - ss
     - wcs
     - 1.0
     - 85
   * - ff_cold
     - ff
     - bcs
     - 1.3
     - -40
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.0
     - -40
   * - ff_hot_wcs
     - ff
     - wcs
     - 1.0
     - 85

Every figure comes from ``make crossings``, run on 2026-12-25 on the schematic netlists. The runs
took 27 minutes in all with ``-j 1``, and their folders are in ``build/records/crossings``.

These runs were made on the circuit before the mirror was widened, the diodes were made denser,
the filter went to 15 pF and the magnitude range was widened, with the core from its schematic. The
record has not been made again on the final netlists with the extracted core; it is listed in
signoff/pending.

Figures
-------

A range runs over the supplies, code sets or sweep points at which the bench printed the figure. A
verdict in parentheses is that of the row on the figure, as ``signoff sim`` gave it for the
crossing, and none means that the run printed no value. A limit followed by corners belongs to a row
that holds at those corners only, and gets no verdict here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - core_tc
     - vgs1_mv
     -  
     - 253.21
     - 197.15
     - 264.21
     - 186.53
   * - core_tc
     - dvgs_mv
     -  
     - 79.81
     - 81.727
     - 82.986
     - 78.765
   * - core_tc
     - vgs1_slope_mv_per_k
     -  
     - -0.487
     - -0.46682
     - -0.43809
     - -0.51901
   * - core_tc
     - dvgs_slope_mv_per_k
     -  
     - 0.29672
     - 0.27204
     - 0.31591
     - 0.24343
   * - core_tc
     - r1_over_r2_best
     -  
     - 1.6413
     - 1.716
     - 1.3867
     - 2.1321
   * - core_tc
     - vref_cold_mv
     -  
     - 491.71
     - 422.9
     - 492.61
     - 413.37
   * - core_tc
     - vref_room_mv
     -  
     - 485.55
     - 424.31
     - 488.92
     - 408.53
   * - core_tc
     - vref_hot_mv
     -  
     - 484.75
     - 416.26
     - 494.05
     - 389.68
   * - core_tc
     - box_ppm
     -  
     - 114.58
     - 151.86
     - 83.857
     - 463.96
   * - ota_p
     - inp_v
     -  
     - 0.21999
     - 0.23233
     - 0.29865
     - 0.1539
   * - ota_p
     - out_v
     -  
     - 0.5
     - 0.8
     - 0.5
     - 0.5
   * - ota_p
     - out_drop_v
     -  
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - ota_p
     - offset_mv
     -  
     - -0.0027735
     - -0.00032274
     - -0.0043004
     - 0.0026154
   * - ota_p
     - idd_ua
     -  
     - 3.6708
     - 4.1646
     - 3.5753
     - 3.8814
   * - ota_p
     - dc_gain_db
     -  
     - 95.802
     - 99.774
     - 100.78
     - 88.221
   * - ota_p
     - ugf_hz
     -  
     - 9.8028e+05
     - 2.2189e+06
     - 1.7298e+06
     - 1.0625e+06
   * - ota_p
     - pm_deg
     -  
     - 77.587
     - 70.578
     - 71.937
     - 78.204
   * - ota_n
     - inp_v
     -  
     - 0.75
     - 1.05
     - 0.75
     - 0.75
   * - ota_n
     - out_v
     -  
     - 0.29215
     - 0.6263
     - 0.23163
     - 0.38948
   * - ota_n
     - offset_mv
     -  
     - -0.2075
     - -0.078887
     - -0.11544
     - -0.15457
   * - ota_n
     - idd_ua
     -  
     - 3.033
     - 3.417
     - 2.8911
     - 3.2083
   * - ota_n
     - dc_gain_db
     -  
     - 60.925
     - 68.283
     - 65.237
     - 63.031
   * - ota_n
     - ugf_hz
     -  
     - 3.0741e+06
     - 6.3883e+06
     - 5.4937e+06
     - 3.2686e+06
   * - ota_n
     - pm_deg
     -  
     - 80.372
     - 79.859
     - 77.849
     - 80.99
   * - trim
     - vref_untrimmed_mv
     -  
     - 483.88
     - 416.89
     - 504.55
     - none
   * - trim
     - chord_per_code_mv
     -  
     - 1.0722
     - 1.3986
     - 1.1363
     - none
   * - trim
     - room_per_code_mv
     -  
     - 4.1513
     - 5.0658
     - 4.3023
     - none
   * - trim
     - slope_code
     -  
     - 9
     - 10
     - 3
     - none
   * - trim
     - mag_code
     -  
     - 6
     - 18
     - 7
     - none
   * - trim
     - chord_target_mv
     -  
     - 1.059
     - -4.776
     - 1.059
     - none
   * - trim
     - vref_mv
     - ≥ 445.5, ≤ 454.5 (at tt, ss_cold, ff_hot)
     - 452.2 to 452.24
     - 448.98 to 449.09
     - 450.89 to 450.96
     - none
   * - trim
     - core_ua
     - ≥ 0.535 (at tt, ss_cold, ff_hot)
     - 1.1518
     - 0.995
     - 1.1689
     - none
   * - trim
     - tc_ppm
     - ≤ 150 (at tt, ss_cold, ff_hot); ≤ 80 (stretch) (at tt, ss_cold, ff_hot)
     - 17.907 to 18.015
     - 107.85 to 108.11
     - 36.381 to 36.508
     - none
   * - trim
     - chord_best_mv
     -  
     - 0.9744
     - -4.9931
     - 1.2692
     - none
   * - whole
     - vref_mv
     - ≥ 441, ≤ 459 (at tt)
     - 483.69
     - 414.67
     - 500.91
     - 379.52
   * - whole
     - vref_low_mv
     -  
     - 417.25
     - 357.52
     - 431.71
     - 327.5
   * - whole
     - vref_high_mv
     -  
     - 575.71
     - 493.86
     - 596.68
     - 451.59
   * - whole
     - reach_mv
     - ≥ 4.5
     - 32.751 (met)
     - 43.862 (met)
     - 18.291 (met)
     - 1.5897 (missed)
   * - whole
     - ripple_mv
     -  
     - 3.0182 to 3.265
     - 2.7579 to 2.7875
     - 1.3528 to 2.4953
     - 3.7257 to 3.7743
   * - whole
     - e_minus_f_mv
     -  
     - 0.19732 to 0.20012
     - 0.07975 to 0.079969
     - 0.12358 to 0.12433
     - 0.15015 to 0.15069
   * - whole
     - core_ua
     - ≥ 0.535
     - 1.1426 (met)
     - 0.98308 (met)
     - 1.1908 (met)
     - 0.89325 (met)
   * - psrr
     - psrr_dc_db
     - ≥ 55
     - 64.083 to 82.275 (met)
     - 58.848 to 79.906 (met)
     - 63.014 to 81.375 (met)
     - 53.18 to 74.442 (missed)
   * - psrr
     - psrr_100k_db
     - ≥ 20 (stretch)
     - 14.989 to 16.311
     - 16.61 to 17.02
     - 17.076 to 25.983
     - 13.706 to 14.382
   * - psrr
     - core_ua
     - ≥ 0.535
     - 1.0938 to 1.1883 (met)
     - 0.9537 to 1.0107 (met)
     - 1.1604 to 1.2193 (met)
     - 0.84046 to 0.94134 (met)
   * - supply
     - idd_ua
     - ≤ 20 (at tt)
     - 12.03
     - 14.265
     - 15.201
     - 10.124
   * - supply
     - core_ua
     -  
     - 1.1426
     - 0.98308
     - 1.1908
     - 0.89325
   * - loops
     - core_ua
     - ≥ 0.535
     - 1.0938 to 1.1883 (met)
     - 0.9537 to 1.0105 (not measured)
     - 1.1604 to 1.1908 (not measured)
     - 0.84146 to 0.94134 (met)
   * - loops
     - gain_core_db
     -  
     - 83.086 to 88.654
     - 57.568
     - 112.08 to 112.68
     - 78.748 to 81.317
   * - loops
     - f_core_hz
     -  
     - 5.3151e+05 to 6.1658e+05
     - 1.109e+06
     - 1.1962e+06 to 1.244e+06
     - 3.9298e+05 to 4.9394e+05
   * - loops
     - pm_core_deg
     - ≥ 50
     - 85.015 to 86.884 (met)
     - 72.584 to 72.585 (not measured)
     - 64.037 to 64.756 (not measured)
     - 90.536 to 93.984 (met)
   * - loops
     - gain_cascode_db
     -  
     - 51.281 to 57.045
     - 61.3 to 61.757
     - 57.757 to 58.012
     - 58.526 to 58.962
   * - loops
     - f_cascode_hz
     -  
     - 1.9432e+06 to 2.8531e+06
     - 5.9874e+06 to 6.6314e+06
     - 5.8238e+06 to 6.0807e+06
     - 2.2399e+06 to 2.6402e+06
   * - loops
     - pm_cascode_deg
     - ≥ 50
     - 78.405 to 82.433 (met)
     - 76.877 to 77.819 (not measured)
     - 78.486 to 78.956 (not measured)
     - 76.657 to 78.427 (met)
   * - startup
     - start_released
     - ≥ 1
     - 1 (met)
     - 1 (met)
     - 1 (met)
     - 1 (met)
   * - startup
     - core_ua
     -  
     - 1.1426
     - 0.98307
     - 1.1908
     - 0.89324
   * - startup
     - start_op_error_pct
     - ≤ 1
     - 0.0066153 (met)
     - 0.0025562 (met)
     - 0.0039131 (met)
     - 0.014437 (met)
   * - startup
     - settle_us
     - ≤ 100
     - 38.957 (met)
     - 21.496 (met)
     - 45.767 (met)
     - 30.84 (met)

Failures
--------

These runs failed or were void. Their figures above are those that they printed before failing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Message
   * - loops
     - ff_cold
     - ``error: slope 8 mag 13, core loop has no gain or the wrong sign``, ``error: slope 8 mag 13, no core phase at the crossover``, ``error: slope 15 mag 0, core loop has no gain or the wrong sign``, ``error: slope 15 mag 0, no core phase at the crossover``, ``error: slope 15 mag 31, core loop has no gain or the wrong sign``, ``error: slope 15 mag 31, no core phase at the crossover``
   * - loops
     - ss_cold_bcs
     - ``error: slope 0 mag 31, no operating point``
   * - trim
     - ff_hot_wcs
     - ``trim bench: the procedure rejected the part: slope fit from readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: fitted slope code 18.64 is outside 0 to 15``
   * - whole
     - ff_hot_wcs
     - ``row trim_reach, missed on the schematic: 1.5897 mV (at least 4.5) at ff_hot_wcs temp=85.0 vdd=1.0``
   * - psrr
     - ff_hot_wcs
     - ``row psrr_dc, missed on the schematic: 53.18 dB (at least 55) at ff_hot_wcs temp=85.0 vdd=1.3; 15 values from 53.18 to 74.442, 1 outside``
