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
and the schematic netlists of the other cells. The runs took 63 minutes in all with ``-j 1``, and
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
     - 4.0234e+05
     - 8.3603e+05
     - 6.9893e+05
     - 4.285e+05
   * - ota_p
     - pm_deg
     -  
     - 90.511
     - 96.249
     - 91.922
     - 92.194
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
     - 1.6466
     - 1.8854
   * - trim
     - room_per_code_mv
     -  
     - 5.3689
     - 6.5557
     - 5.614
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
     - 482.23
     - 416.01
     - 505.04
     - 385.57
   * - whole
     - vref_low_mv
     -  
     - 411.85
     - 355.14
     - 430.9
     - 329.39
   * - whole
     - vref_high_mv
     -  
     - 579.68
     - 500.37
     - 607.44
     - 463.38
   * - whole
     - reach_mv
     - ≥ 4.5
     - 38.151 (met)
     - 50.366 (met)
     - 19.096 (met)
     - 13.385 (met)
   * - whole
     - ripple_mv
     -  
     - 4.3131 to 4.7445
     - 4.0528 to 4.2366
     - 2.0617 to 3.945
     - 4.946 to 5.0923
   * - whole
     - e_minus_f_mv
     -  
     - 0.19755 to 0.19959
     - 0.073655 to 0.073866
     - 0.1193 to 0.12003
     - 0.14599 to 0.14652
   * - whole
     - core_ua
     - ≥ 0.535
     - 1.0563 (met)
     - 0.91675 (met)
     - 1.1161 to 1.1162 (met)
     - 0.84079 to 0.84079 (met)
   * - psrr
     - psrr_dc_db
     - ≥ 55
     - 74.183 to 99.134 (met)
     - 64.218 to 89.29 (met)
     - 63.02 to 87.314 (met)
     - 55.066 to 76.114 (met)
   * - psrr
     - psrr_100k_db
     - ≥ 20 (stretch)
     - 11.634 to 13.437
     - 12.491 to 13.715
     - 13.186 to 23.225
     - 11.105 to 12.024
   * - psrr
     - core_ua
     - ≥ 0.535
     - 0.97736 to 1.1313 (met)
     - 0.86981 to 0.96101 (met)
     - 1.0672 to 1.1624 (met)
     - 0.76125 to 0.91451 (met)
   * - supply
     - idd_ua
     - ≤ 20 (at tt)
     - 10.566
     - 12.462
     - 13.397
     - 8.9534
   * - supply
     - core_ua
     -  
     - 1.0563
     - 0.91675
     - 1.1161
     - 0.84079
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
     - 93.305 to 94.34
     - 96.437 to 97.716
     - 98.697 to 99.125
     - 81.149 to 85.085
   * - loops
     - f_core_hz
     -  
     - 4.6879e+05 to 6.0223e+05
     - 9.337e+05 to 1.0819e+06
     - 9.9925e+05 to 1.1496e+06
     - 3.7506e+05 to 5.1372e+05
   * - loops
     - pm_core_deg
     - ≥ 50
     - 79.082 to 88.798 (met)
     - 62.239 to 71.823 (met)
     - 57.562 to 68.448 (met)
     - 83.505 to 94.795 (met)
   * - loops
     - gain_cascode_db
     -  
     - 55.852 to 59.856
     - 66.749 to 66.925
     - 62.983 to 63.403
     - 61.303 to 61.549
   * - loops
     - f_cascode_hz
     -  
     - 1.8015e+06 to 2.7552e+06
     - 5.3644e+06 to 6.068e+06
     - 5.3826e+06 to 6.0154e+06
     - 2.0186e+06 to 2.5068e+06
   * - loops
     - pm_cascode_deg
     - ≥ 50
     - 77.424 to 82.96 (met)
     - 74.548 to 75.733 (met)
     - 75.901 to 77.571 (met)
     - 75.867 to 77.938 (met)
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
     - 0 to 0.003 (met)
     - 0 to 2.878 (met)
     - 0 to 8.001 (met)
     - 0.001 to 0.021 (met)
   * - steps
     - core_peak_mv
     -  
     - 1.8204 to 2.0327
     - 1.1404 to 1.2174
     - 1.1568 to 1.2164
     - 1.9181 to 2.2001
   * - steps
     - core_settle_us
     - ≤ 10
     - 1.59 to 2.27 (met)
     - 0.79 to 0.87 (met)
     - 0.79 to 0.81 (met)
     - 1.97 to 3.05 (met)
   * - steps
     - cascode_ring_pct
     - ≤ 18
     - 0.285 to 4.013 (met)
     - 10.739 to 13.44 (met)
     - 10.874 to 13.172 (met)
     - 2.389 to 3.396 (met)
   * - steps
     - cascode_peak_mv
     -  
     - 0.6743 to 0.9206
     - 0.2133 to 0.2726
     - 0.2126 to 0.2639
     - 0.8069 to 1.1686
   * - steps
     - cascode_settle_us
     - ≤ 10
     - 0.17 to 0.27 (met)
     - 0.37 to 0.43 (met)
     - 0.37 to 0.41 (met)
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
     - 0.97663 to 1.1308
     - 0.86945 to 0.9606
     - 1.0668 to 1.1621
     - 0.76158 to 0.91404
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
     - 0.03601 to 0.080386 (met)
     - 0.022295 to 0.040353 (met)
     - 0.0027324 to 0.037051 (met)
     - 0.05512 to 0.12781 (met)
   * - startup
     - settle_us
     - ≤ 100
     - 49.226 to 60.426 (met)
     - 28.636 to 38.737 (met)
     - 39.133 to 60.8 (met)
     - 40.095 to 59.257 (met)
   * - model
     - error_mv
     - ≤ 2
     - 0.02839 (met)
     - 0.22992 (met)
     - 0.017874 (met)
     - 0.21315 (met)
   * - model
     - dvgs_residual_uv
     -  
     - 6.6506
     - 94.639
     - 3.2278
     - 105.39
   * - model
     - mirror_residual_uv
     -  
     - 4.9994
     - 2.0032
     - 3.992
     - 4.12
   * - model
     - r_out_kohm
     -  
     - 646.25
     - 419.97
     - 514.54
     - 523.94
   * - model
     - vgs1_residual_uv
     -  
     - 5.4854
     - 60.243
     - 4.221
     - 62.387
   * - model
     - worst_temp_c
     -  
     - -13.2
     - 85
     - -13.2
     - 27
   * - model
     - c_out
     -  
     - 1.668e-11
     - 1.3651e-11
     - 1.3651e-11
     - 1.668e-11
   * - model
     - core_supply_gain
     -  
     - -1.9585e-05
     - -0.00027482
     - -3.9382e-05
     - 0.00020077
   * - model
     - dvgs_0
     -  
     - 0.094339
     - 0.097608
     - 0.10009
     - 0.092377
   * - model
     - dvgs_1
     -  
     - 0.00037798
     - 0.00039632
     - 0.00041142
     - 0.000363
   * - model
     - dvgs_2
     -  
     - 4.5589e-07
     - 2.1931e-07
     - 5.4738e-07
     - 3.6536e-09
   * - model
     - dvgs_3
     -  
     - 1.5036e-10
     - -3.7954e-09
     - 2.5768e-10
     - -5.239e-09
   * - model
     - i_inject
     -  
     - 6.0566e-07
     - 1.5094e-06
     - 5.926e-07
     - 8.9982e-07
   * - model
     - i_start
     -  
     - 6.1492e-08
     - 1.1782e-07
     - 7.3825e-08
     - 7.7137e-08
   * - model
     - idd_0
     -  
     - 1.0555e-05
     - 1.2201e-05
     - 1.3374e-05
     - 9.0902e-06
   * - model
     - idd_1
     -  
     - -1.1394e-09
     - -9.1682e-10
     - 1.6747e-09
     - -2.2683e-09
   * - model
     - idd_2
     -  
     - 1.2026e-11
     - 8.4722e-12
     - 2.06e-11
     - -4.327e-12
   * - model
     - idd_3
     -  
     - 4.728e-15
     - -1.8569e-13
     - 9.6344e-15
     - -2.0297e-13
   * - model
     - idd_supply
     -  
     - 2.4573e-06
     - 1.8683e-06
     - 3.0281e-06
     - 1.9387e-06
   * - model
     - mirror_0
     -  
     - 0.99956
     - 1.0001
     - 0.99963
     - 0.99954
   * - model
     - mirror_1
     -  
     - -7.5355e-07
     - 1.5175e-06
     - -6.8277e-07
     - -8.4099e-07
   * - model
     - mirror_2
     -  
     - -8.2753e-09
     - -9.0037e-09
     - -6.8281e-09
     - -6.1246e-09
   * - model
     - mirror_3
     -  
     - -1.0513e-10
     - -4.7568e-11
     - -8.4151e-11
     - -6.0052e-11
   * - model
     - mirror_cascode
     -  
     - -0.098783
     - -0.072551
     - -0.085016
     - -0.10284
   * - model
     - n_m1
     -  
     - 2.2181
     - 2.3281
     - 2.4073
     - 2.1499
   * - model
     - n_m2
     -  
     - 1.3729
     - 1.3996
     - 1.4189
     - 1.3568
   * - model
     - offset_n_0
     -  
     - 0.00016386
     - 9.9944e-05
     - 0.00016248
     - 0.00011326
   * - model
     - offset_n_1
     -  
     - 5.3878e-07
     - 4.306e-07
     - 6.8215e-07
     - 5.2356e-07
   * - model
     - offset_n_2
     -  
     - -4.0148e-13
     - 7.2698e-10
     - 5.0594e-10
     - 5.4926e-10
   * - model
     - offset_n_3
     -  
     - 8.0624e-12
     - 1.6777e-12
     - 3.5076e-12
     - 1.9292e-12
   * - model
     - offset_p_0
     -  
     - -1.5532e-05
     - -1.9629e-05
     - -1.743e-05
     - -2.3305e-05
   * - model
     - offset_p_1
     -  
     - -3.9186e-08
     - -9.3609e-08
     - -4.7591e-08
     - -1.5763e-07
   * - model
     - offset_p_2
     -  
     - -1.5365e-10
     - -1.9139e-09
     - -1.5047e-10
     - -3.3859e-09
   * - model
     - offset_p_3
     -  
     - -2.6116e-12
     - -1.8482e-11
     - -2.0507e-12
     - -3.1516e-11
   * - model
     - offset_p_supply
     -  
     - 2.0432e-05
     - 1.7585e-05
     - 2.9926e-05
     - 1.7623e-05
   * - model
     - r1_0
     -  
     - 3.6916e+05
     - 3.0298e+05
     - 3.0298e+05
     - 3.6916e+05
   * - model
     - r1_tc1
     -  
     - 0.00015428
     - 0.00015085
     - 0.00015085
     - 0.00015428
   * - model
     - r1_tc2
     -  
     - 3.9439e-07
     - 3.9316e-07
     - 3.9316e-07
     - 3.9439e-07
   * - model
     - r2_base_0
     -  
     - 4.7541e+05
     - 3.9022e+05
     - 3.9022e+05
     - 4.7541e+05
   * - model
     - r2_base_tc1
     -  
     - 0.00015384
     - 0.00015031
     - 0.00015031
     - 0.00015384
   * - model
     - r2_base_tc2
     -  
     - 3.9423e-07
     - 3.9297e-07
     - 3.9297e-07
     - 3.9423e-07
   * - model
     - r2_step_0
     -  
     - 4832.2
     - 3979.1
     - 3979.1
     - 4832.2
   * - model
     - r2_step_tc1
     -  
     - 0.00013755
     - 0.00013059
     - 0.00013059
     - 0.00013755
   * - model
     - r2_step_tc2
     -  
     - 3.8841e-07
     - 3.8593e-07
     - 3.8593e-07
     - 3.8841e-07
   * - model
     - r3_base_0
     -  
     - 4.1798e+05
     - 3.4303e+05
     - 3.4303e+05
     - 4.1798e+05
   * - model
     - r3_base_tc1
     -  
     - 0.00015462
     - 0.00015126
     - 0.00015126
     - 0.00015462
   * - model
     - r3_base_tc2
     -  
     - 3.9451e-07
     - 3.9331e-07
     - 3.9331e-07
     - 3.9451e-07
   * - model
     - r3_step_0
     -  
     - 5502.5
     - 4527.5
     - 4527.5
     - 5502.5
   * - model
     - r3_step_tc1
     -  
     - 0.0001415
     - 0.00013537
     - 0.00013537
     - 0.0001415
   * - model
     - r3_step_tc2
     -  
     - 3.8982e-07
     - 3.8763e-07
     - 3.8763e-07
     - 3.8982e-07
   * - model
     - r_sense
     -  
     - 1.4022e+05
     - 4499.9
     - 99076
     - 17914
   * - model
     - release_a
     -  
     - 0.21448
     - 0.17541
     - 0.22051
     - 0.15918
   * - model
     - vdd_min
     -  
     - 0.81817
     - 0.66978
     - 0.85583
     - 0.63453
   * - model
     - vgs1_0
     -  
     - 0.28811
     - 0.23652
     - 0.30304
     - 0.22236
   * - model
     - vgs1_1
     -  
     - -0.00032239
     - -0.00026848
     - -0.00025099
     - -0.00033715
   * - model
     - vgs1_2
     -  
     - 1.0909e-07
     - 1.1934e-08
     - 2.5202e-07
     - -1.9537e-07
   * - model
     - vgs1_3
     -  
     - 1.8791e-10
     - -2.2062e-09
     - 2.6672e-10
     - -3.0352e-09

Failures
--------

Every run at the crossings completed.
