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

Every figure comes from ``make crossings``, run on 2026-12-25 on the extracted netlists of vref_core
and the schematic netlists of the other cells. The runs took 88 minutes in all with ``-j 1``, and
their folders are in ``build/records/crossings``.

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
     - idd_ua
     -  
     - 3.9461
     - 4.2453
     - 5.0468
     - 3.2574
   * - core_tc
     - vgs2_hot_mv
     -  
     - 151.99
     - 99.99
     - 163.54
     - 89.15
   * - core_tc
     - vgs1_mv
     -  
     - 288.13
     - 236.47
     - 303.04
     - 222.3
   * - core_tc
     - dvgs_mv
     -  
     - 94.359
     - 97.522
     - 100.09
     - 92.293
   * - core_tc
     - vgs1_slope_mv_per_k
     -  
     - -0.32234
     - -0.27734
     - -0.25214
     - -0.34734
   * - core_tc
     - dvgs_slope_mv_per_k
     -  
     - 0.37471
     - 0.37914
     - 0.40752
     - 0.34227
   * - core_tc
     - r1_over_r2_best
     -  
     - 0.86026
     - 0.7315
     - 0.61871
     - 1.0148
   * - core_tc
     - vref_cold_mv
     -  
     - 488.12
     - 418.83
     - 505.38
     - 402.48
   * - core_tc
     - vref_room_mv
     -  
     - 483.09
     - 419.2
     - 507.69
     - 395.57
   * - core_tc
     - vref_hot_mv
     -  
     - 483.5
     - 422.14
     - 516.63
     - 388.77
   * - core_tc
     - box_ppm
     -  
     - 83.322
     - 63.318
     - 177.17
     - 277.41
   * - ota_p
     - inp_v
     -  
     - 0.21999
     - 0.23233
     - 0.29864
     - 0.1539
   * - ota_p
     - out_v
     -  
     - 0.50002
     - 0.80002
     - 0.50001
     - 0.50006
   * - ota_p
     - out_drop_v
     -  
     - 0.49998
     - 0.49998
     - 0.49999
     - 0.49994
   * - ota_p
     - offset_mv
     -  
     - -0.019634
     - -0.017302
     - -0.012287
     - -0.064148
   * - ota_p
     - idd_ua
     -  
     - 3.6707
     - 4.1646
     - 3.5752
     - 3.8811
   * - ota_p
     - dc_gain_db
     -  
     - 95.523
     - 99.319
     - 100.42
     - 88.158
   * - ota_p
     - ugf_hz
     -  
     - 4.5544e+05
     - 8.8398e+05
     - 7.6911e+05
     - 4.7978e+05
   * - ota_p
     - pm_deg
     -  
     - 75.888
     - 78.473
     - 75.834
     - 76.955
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
     - 481.92
     - 417.14
     - 508
     - 392.47
   * - trim
     - chord_per_code_mv
     -  
     - 1.5269
     - 1.9933
     - 1.6467
     - 1.8854
   * - trim
     - room_per_code_mv
     -  
     - 5.3689
     - 6.5557
     - 5.6139
     - 6.3448
   * - trim
     - slope_code
     -  
     - 9
     - 7
     - 4
     - 12
   * - trim
     - mag_code
     -  
     - 6
     - 21
     - 7
     - 20
   * - trim
     - chord_target_mv
     -  
     - 2.393
     - 0.636
     - 2.393
     - 0.636
   * - trim
     - vref_mv
     - ≥ 445.5, ≤ 454.5 (at tt, ss_cold, ff_hot)
     - 449.34 to 449.37
     - 448.1 to 448.12
     - 450.99 to 451.02
     - 448.18 to 448.21
   * - trim
     - core_ua
     - ≥ 0.535 (at tt, ss_cold, ff_hot)
     - 1.0685
     - 0.9056
     - 1.0828
     - 0.8906
   * - trim
     - tc_ppm
     - ≤ 150 (at tt, ss_cold, ff_hot); ≤ 80 (stretch) (at tt, ss_cold, ff_hot)
     - 48.422 to 48.608
     - 40.419 to 41.164
     - 58.561 to 58.763
     - 38.308 to 39.01
   * - trim
     - chord_best_mv
     -  
     - 2.3874
     - 0.8157
     - 2.5681
     - -0.4117
   * - whole
     - vref_mv
     - ≥ 441, ≤ 459 (at tt)
     - 482.27
     - 416.04
     - 505.04
     - 385.62
   * - whole
     - vref_low_mv
     -  
     - 411.88
     - 355.17
     - 430.91
     - 329.43
   * - whole
     - vref_high_mv
     -  
     - 579.73
     - 500.4
     - 607.47
     - 463.44
   * - whole
     - reach_mv
     - ≥ 4.5
     - 38.12 (met)
     - 50.398 (met)
     - 19.088 (met)
     - 13.445 (met)
   * - whole
     - ripple_mv
     -  
     - 3.9271 to 4.3236
     - 3.5407 to 3.7074
     - 1.7906 to 3.4341
     - 4.5834 to 4.7227
   * - whole
     - e_minus_f_mv
     -  
     - 0.1976 to 0.19964
     - 0.073653 to 0.073864
     - 0.1193 to 0.12003
     - 0.14607 to 0.14661
   * - whole
     - core_ua
     - ≥ 0.535
     - 1.0564 (met)
     - 0.91679 (met)
     - 1.1162 to 1.1162 (met)
     - 0.84088 to 0.84088 (met)
   * - psrr
     - psrr_dc_db
     - ≥ 55
     - 74.119 to 99.135 (met)
     - 64.218 to 89.289 (met)
     - 63.021 to 87.313 (met)
     - 55.066 to 76.114 (met)
   * - psrr
     - psrr_100k_db
     - ≥ 20 (stretch)
     - 12.379 to 14.345
     - 13.645 to 14.911
     - 14.333 to 24.465
     - 11.63 to 12.83
   * - psrr
     - core_ua
     - ≥ 0.535
     - 0.97736 to 1.1313 (met)
     - 0.86975 to 0.96101 (met)
     - 1.0672 to 1.1624 (met)
     - 0.76125 to 0.91451 (met)
   * - supply
     - idd_ua
     - ≤ 20 (at tt)
     - 10.567
     - 12.463
     - 13.398
     - 8.9546
   * - supply
     - core_ua
     -  
     - 1.0564
     - 0.91679
     - 1.1162
     - 0.84088
   * - loops
     - core_ua
     - ≥ 0.535
     - 0.97738 to 1.1313 (met)
     - 0.86981 to 0.96081 (met)
     - 1.0672 to 1.1623 (met)
     - 0.76245 to 0.91451 (met)
   * - loops
     - gain_core_db
     -  
     - 93.306 to 94.341
     - 96.438 to 97.717
     - 98.697 to 99.125
     - 81.154 to 85.089
   * - loops
     - f_core_hz
     -  
     - 4.6537e+05 to 5.7206e+05
     - 8.9944e+05 to 9.993e+05
     - 9.4805e+05 to 1.0478e+06
     - 3.8201e+05 to 5.0009e+05
   * - loops
     - pm_core_deg
     - ≥ 50
     - 70.24 to 80.036 (met)
     - 52.656 to 61.375 (met)
     - 48.396 to 58.046 (missed)
     - 74.773 to 86.685 (met)
   * - loops
     - gain_cascode_db
     -  
     - 55.851 to 59.856
     - 66.749 to 66.925
     - 62.983 to 63.403
     - 61.303 to 61.549
   * - loops
     - f_cascode_hz
     -  
     - 1.8045e+06 to 2.7638e+06
     - 5.361e+06 to 6.0634e+06
     - 5.3799e+06 to 6.0116e+06
     - 2.0236e+06 to 2.5129e+06
   * - loops
     - pm_cascode_deg
     - ≥ 50
     - 77.431 to 83.333 (met)
     - 74.458 to 75.67 (met)
     - 75.794 to 77.476 (met)
     - 75.874 to 77.898 (met)
   * - steps
     - core_ua
     - ≥ 0.535
     - 0.97738 to 1.1313 (met)
     - 0.86981 to 0.96081 (met)
     - 1.0672 to 1.1623 (met)
     - 0.76251 to 0.91457 (met)
   * - steps
     - core_ring_pct
     - ≤ 18
     - 0 to 0.001 (met)
     - 0.645 to 11.328 (met)
     - 4.244 to 16.173 (met)
     - 0 to 0.006 (met)
   * - steps
     - core_peak_mv
     -  
     - 1.789 to 2.0213
     - 1.118 to 1.1976
     - 1.1331 to 1.1982
     - 1.8904 to 2.196
   * - steps
     - core_settle_us
     - ≤ 10
     - 1.39 to 1.85 (met)
     - 0.41 to 0.57 (met)
     - 0.41 to 0.61 (met)
     - 1.65 to 2.53 (met)
   * - steps
     - cascode_ring_pct
     - ≤ 18
     - 0.412 to 4.194 (met)
     - 10.951 to 13.614 (met)
     - 10.996 to 13.232 (met)
     - 2.565 to 3.573 (met)
   * - steps
     - cascode_peak_mv
     -  
     - 0.6742 to 0.9204
     - 0.2133 to 0.2726
     - 0.2126 to 0.2639
     - 0.8068 to 1.1683
   * - steps
     - cascode_settle_us
     - ≤ 10
     - 0.17 to 0.27 (met)
     - 0.43 to 0.49 (met)
     - 0.41 to 0.47 (met)
     - 0.19 to 0.21 (met)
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
     - 0.9767 to 1.1309
     - 0.8695 to 0.96062
     - 1.0669 to 1.1622
     - 0.76171 to 0.91412
   * - startup
     - op_released
     - ≥ 1
     - 1 (met)
     - 1 (met)
     - 1 (met)
     - 1 (met)
   * - startup
     - start_op_error_pct
     - ≤ 1
     - 0.029385 to 0.067111 (met)
     - 0.012664 to 0.030687 (met)
     - 0.0033264 to 0.032149 (met)
     - 0.045548 to 0.11236 (met)
   * - startup
     - settle_us
     - ≤ 100
     - 48.984 to 60.286 (met)
     - 28.596 to 38.62 (met)
     - 39.017 to 60.795 (met)
     - 40.082 to 59.227 (met)

Failures
--------

These runs failed or were void. Their figures above are those that they printed before failing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Message
   * - loops
     - ss_cold_bcs
     - ``row pm_core_loop, missed on the schematic: 48.3963 deg (at least 50) at ss_cold_bcs temp=-40.0 vdd=1.0; 5 values from 48.396 to 58.046, 2 outside``
