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

Every figure comes from ``make crossings``, run on 2026-12-26 on the extracted netlists of vref_core
and the schematic netlists of the other cells. The runs took 103 minutes in all with ``-j 1``, and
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
     - 4.0074
     - 4.3859
     - 5.0985
     - 3.3629
   * - core_tc
     - vgs2_hot_mv
     -  
     - 151.99
     - 100.04
     - 163.54
     - 89.159
   * - core_tc
     - vgs1_mv
     -  
     - 288.13
     - 236.59
     - 303.04
     - 222.33
   * - core_tc
     - dvgs_mv
     -  
     - 94.361
     - 97.617
     - 100.09
     - 92.308
   * - core_tc
     - vgs1_slope_mv_per_k
     -  
     - -0.3225
     - -0.27623
     - -0.25225
     - -0.34717
   * - core_tc
     - dvgs_slope_mv_per_k
     -  
     - 0.37457
     - 0.37998
     - 0.40742
     - 0.34241
   * - core_tc
     - r1_over_r2_best
     -  
     - 0.86099
     - 0.72697
     - 0.61914
     - 1.0139
   * - core_tc
     - vref_cold_mv
     -  
     - 487.49
     - 418.29
     - 504.75
     - 401.93
   * - core_tc
     - vref_room_mv
     -  
     - 482.53
     - 418.74
     - 507.12
     - 395.07
   * - core_tc
     - vref_hot_mv
     -  
     - 482.98
     - 421.77
     - 516.1
     - 388.27
   * - core_tc
     - box_ppm
     -  
     - 82.159
     - 66.381
     - 179.2
     - 276.63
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
     - 481.91
     - 417.08
     - 507.99
     - 392.37
   * - trim
     - chord_per_code_mv
     -  
     - 1.5268
     - 1.9958
     - 1.6464
     - 1.8898
   * - trim
     - room_per_code_mv
     -  
     - 5.3696
     - 6.5613
     - 5.6144
     - 6.3529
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
     - 449.34 to 449.36
     - 448.08 to 448.11
     - 450.99 to 451.02
     - 448.15 to 448.18
   * - trim
     - core_ua
     - ≥ 0.535 (at tt, ss_cold, ff_hot)
     - 1.0685
     - 0.9059
     - 1.0828
     - 0.8909
   * - trim
     - tc_ppm
     - ≤ 150 (at tt, ss_cold, ff_hot); ≤ 80 (stretch) (at tt, ss_cold, ff_hot)
     - 48.564 to 48.657
     - 40.88 to 41.64
     - 58.709 to 58.799
     - 38.624 to 39.26
   * - trim
     - chord_best_mv
     -  
     - 2.3871
     - 0.8282
     - 2.5677
     - -0.4068
   * - whole
     - vref_mv
     - ≥ 441, ≤ 459 (at tt)
     - 482.22
     - 415.97
     - 505
     - 385.47
   * - whole
     - vref_low_mv
     -  
     - 411.86
     - 355.04
     - 430.88
     - 329.27
   * - whole
     - vref_high_mv
     -  
     - 579.67
     - 500.38
     - 607.44
     - 463.33
   * - whole
     - reach_mv
     - ≥ 4.5
     - 38.145 (met)
     - 50.379 (met)
     - 19.124 (met)
     - 13.332 (met)
   * - whole
     - ripple_mv
     -  
     - 3.732 to 4.6879
     - 3.1077 to 3.6919
     - 2.2345 to 3.9496
     - 4.1841 to 4.8297
   * - whole
     - e_minus_f_mv
     -  
     - 0.19481 to 0.19736
     - 0.075925 to 0.076078
     - 0.11897 to 0.11975
     - 0.14808 to 0.14868
   * - whole
     - core_ua
     - ≥ 0.535
     - 1.0563 to 1.0563 (met)
     - 0.91703 to 0.91704 (met)
     - 1.1161 (met)
     - 0.84092 to 0.84093 (met)
   * - psrr
     - psrr_dc_db
     - ≥ 55; ≥ 55 (at tt, ss_cold, ff_hot)
     - 72.943 to 85.034 (met)
     - 77.989 to 87.98 (met)
     - 66.938 to 87.282 (met)
     - 66.205 to 72.849 (met)
   * - psrr
     - psrr_100k_db
     - ≥ 20 (stretch)
     - 12.085 to 14.284
     - 13.439 to 16.164
     - 13.588 to 20.353
     - 11.753 to 13.63
   * - psrr
     - core_ua
     - ≥ 0.535
     - 0.9773 to 1.1312 (met)
     - 0.87007 to 0.96098 (met)
     - 1.0671 to 1.1623 (met)
     - 0.76265 to 0.91471 (met)
   * - supply
     - idd_ua
     - ≤ 20 (at tt)
     - 10.625
     - 12.586
     - 13.381
     - 9.0349
   * - supply
     - core_ua
     -  
     - 1.0563
     - 0.91703
     - 1.1161
     - 0.84093
   * - loops
     - core_ua
     - ≥ 0.535
     - 0.9773 to 1.1312 (met)
     - 0.87007 to 0.96098 (met)
     - 1.0671 to 1.1623 (met)
     - 0.76265 to 0.91471 (met)
   * - loops
     - gain_core_db
     -  
     - 93.291 to 95.939
     - 96.394 to 98.59
     - 98.696 to 101.2
     - 77.471 to 84.923
   * - loops
     - f_core_hz
     -  
     - 4.6824e+05 to 6.5049e+05
     - 8.6199e+05 to 1.0967e+06
     - 9.9329e+05 to 1.2434e+06
     - 3.7913e+05 to 5.5629e+05
   * - loops
     - pm_core_deg
     - ≥ 50
     - 76.961 to 88.036 (met)
     - 59.353 to 70.999 (met)
     - 56.73 to 68.297 (met)
     - 80.677 to 93.722 (met)
   * - loops
     - gain_cascode_db
     -  
     - 52.881 to 62.716
     - 64.812 to 66.931
     - 62.72 to 65.986
     - 61.461 to 63.658
   * - loops
     - f_cascode_hz
     -  
     - 1.3991e+06 to 2.9709e+06
     - 4.9174e+06 to 6.058e+06
     - 5.3785e+06 to 6.5896e+06
     - 2.0196e+06 to 2.6915e+06
   * - loops
     - pm_cascode_deg
     - ≥ 50
     - 77.391 to 84.333 (met)
     - 74.066 to 75.686 (met)
     - 75.819 to 78.019 (met)
     - 75.847 to 78.406 (met)
   * - steps
     - core_ua
     - ≥ 0.535
     - 0.9773 to 1.1312 (met)
     - 0.87007 to 0.96098 (met)
     - 1.0671 to 1.1623 (met)
     - 0.76265 to 0.91471 (met)
   * - steps
     - core_ring_pct
     - ≤ 18
     - 0 to 0.003 (met)
     - 0 to 5.82 (met)
     - 0 to 8.613 (met)
     - 0.001 to 0.023 (met)
   * - steps
     - core_peak_mv
     -  
     - 1.7368 to 2.0206
     - 1.1372 to 1.2784
     - 1.0761 to 1.2057
     - 1.8387 to 2.1988
   * - steps
     - core_settle_us
     - ≤ 10
     - 1.51 to 2.27 (met)
     - 0.81 to 0.95 (met)
     - 0.73 to 0.83 (met)
     - 1.87 to 3.07 (met)
   * - steps
     - cascode_ring_pct
     - ≤ 18
     - 0.469 to 4.741 (met)
     - 9.003 to 13.607 (met)
     - 10.781 to 15.974 (met)
     - 2.414 to 3.963 (met)
   * - steps
     - cascode_peak_mv
     -  
     - 0.597 to 0.9497
     - 0.2146 to 0.3228
     - 0.1796 to 0.2659
     - 0.7237 to 1.1759
   * - steps
     - cascode_settle_us
     - ≤ 10
     - 0.17 to 0.37 (met)
     - 0.13 to 0.45 (met)
     - 0.37 to 0.47 (met)
     - 0.17 to 0.21 (met)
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
     - 0.97659 to 1.1308
     - 0.86978 to 0.96083
     - 1.0668 to 1.1621
     - 0.76175 to 0.91417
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
     - 0.037054 to 0.084837 (met)
     - 0.01894 to 0.039898 (met)
     - 0.0085933 to 0.038495 (met)
     - 0.054895 to 0.13044 (met)
   * - startup
     - settle_us
     - ≤ 100
     - 61.088 to 79.936 (met)
     - 30.272 to 40.559 (met)
     - 39.281 to 59.42 (met)
     - 50.89 to 70.242 (met)
   * - model
     - error_mv
     - ≤ 2
     - 0.02833 (met)
     - 0.21486 (met)
     - 0.015327 (met)
     - 0.22102 (met)
   * - model
     - dvgs_residual_uv
     -  
     - 6.6498
     - 94.367
     - 3.227
     - 105.32
   * - model
     - mirror_residual_uv
     -  
     - 5.2237
     - 4.6808
     - 4.19
     - 6.1881
   * - model
     - r_out_kohm
     -  
     - 649.29
     - 458.63
     - 513.47
     - 565.15
   * - model
     - vgs1_residual_uv
     -  
     - 5.4843
     - 59.867
     - 4.2198
     - 62.293
   * - model
     - worst_temp_c
     -  
     - 73.4
     - 27
     - 73.4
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
     - -2.2889e-05
     - -1.0939e-05
     - -3.5441e-05
     - -1.2849e-05
   * - model
     - dvgs_0
     -  
     - 0.09434
     - 0.0977
     - 0.10009
     - 0.092391
   * - model
     - dvgs_1
     -  
     - 0.00037798
     - 0.00039711
     - 0.00041142
     - 0.00036313
   * - model
     - dvgs_2
     -  
     - 4.559e-07
     - 2.2273e-07
     - 5.4739e-07
     - 4.4935e-09
   * - model
     - dvgs_3
     -  
     - 1.5039e-10
     - -3.7781e-09
     - 2.577e-10
     - -5.2342e-09
   * - model
     - i_inject
     -  
     - 1.1721e-06
     - 2.9896e-06
     - 1.1483e-06
     - 1.7745e-06
   * - model
     - i_start
     -  
     - 6.1453e-08
     - 1.1809e-07
     - 7.3774e-08
     - 7.7325e-08
   * - model
     - idd_0
     -  
     - 1.0587e-05
     - 1.2326e-05
     - 1.3387e-05
     - 9.1778e-06
   * - model
     - idd_1
     -  
     - -6.886e-10
     - -8.7802e-10
     - 2.0679e-09
     - -2.3144e-09
   * - model
     - idd_2
     -  
     - 1.097e-11
     - 7.9486e-12
     - 1.9569e-11
     - -5.0574e-12
   * - model
     - idd_3
     -  
     - 1.3902e-15
     - -1.9332e-13
     - 3.3914e-15
     - -2.1059e-13
   * - model
     - idd_supply
     -  
     - 3.0413e-06
     - 1.8958e-06
     - 3.6919e-06
     - 1.9629e-06
   * - model
     - k_m1_0
     -  
     - 0.33533
     - 0.36451
     - 0.38675
     - 0.31594
   * - model
     - k_m1_1
     -  
     - 0.00061949
     - 0.00070409
     - 0.00074909
     - 0.00056739
   * - model
     - k_m1_2
     -  
     - 2.5303e-06
     - 1.3391e-06
     - 1.7842e-06
     - 1.8941e-06
   * - model
     - k_m2_0
     -  
     - 0.070825
     - 0.090239
     - 0.094657
     - 0.07151
   * - model
     - k_m2_1
     -  
     - 0.00030856
     - 0.00075583
     - 0.00035961
     - 0.00072505
   * - model
     - k_m2_2
     -  
     - 3.5296e-06
     - 4.2586e-06
     - -1.0766e-06
     - 8.5319e-06
   * - model
     - mirror_0
     -  
     - 0.99955
     - 0.9994
     - 0.99962
     - 0.99932
   * - model
     - mirror_1
     -  
     - -7.9414e-07
     - -2.9164e-06
     - -7.0279e-07
     - -3.0144e-06
   * - model
     - mirror_2
     -  
     - -9.067e-09
     - -1.6688e-08
     - -7.3737e-09
     - -1.7905e-08
   * - model
     - mirror_3
     -  
     - -1.1288e-10
     - -1.1216e-10
     - -9.0327e-11
     - -1.3339e-10
   * - model
     - mirror_cascode
     -  
     - -0.080919
     - -0.06205
     - -0.069962
     - -0.084793
   * - model
     - n_m1_0
     -  
     - 2.1638
     - 2.2686
     - 2.347
     - 2.0981
   * - model
     - n_m1_1
     -  
     - 0.0020337
     - 0.0022132
     - 0.0024328
     - 0.0017986
   * - model
     - n_m1_2
     -  
     - 7.6042e-06
     - 6.8844e-06
     - 8.9334e-06
     - 5.0088e-06
   * - model
     - n_m2_0
     -  
     - 1.3646
     - 1.3903
     - 1.4093
     - 1.3466
   * - model
     - n_m2_1
     -  
     - 0.00041702
     - -9.2963e-05
     - 0.00055012
     - -0.00044288
   * - model
     - n_m2_2
     -  
     - 2.296e-06
     - -7.7369e-06
     - 2.8313e-06
     - -1.1157e-05
   * - model
     - offset_n_0
     -  
     - 0.00015573
     - 0.00010257
     - 0.00016431
     - 0.0001146
   * - model
     - offset_n_1
     -  
     - 6.4872e-07
     - 4.3693e-07
     - 7.2686e-07
     - 5.3422e-07
   * - model
     - offset_n_2
     -  
     - 1.7981e-10
     - 7.3454e-10
     - 8.1482e-10
     - 6.6449e-10
   * - model
     - offset_n_3
     -  
     - 2.4636e-12
     - 1.7493e-12
     - 3.8493e-12
     - 1.8076e-12
   * - model
     - offset_p_0
     -  
     - -1.5524e-05
     - -1.9624e-05
     - -1.742e-05
     - -2.3299e-05
   * - model
     - offset_p_1
     -  
     - -3.916e-08
     - -9.3613e-08
     - -4.7579e-08
     - -1.577e-07
   * - model
     - offset_p_2
     -  
     - -1.5365e-10
     - -1.913e-09
     - -1.5026e-10
     - -3.3875e-09
   * - model
     - offset_p_3
     -  
     - -2.6172e-12
     - -1.8466e-11
     - -2.0489e-12
     - -3.1525e-11
   * - model
     - offset_p_supply
     -  
     - 2.0409e-05
     - 1.7584e-05
     - 2.9873e-05
     - 1.7625e-05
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
     - 1.4327e+05
     - 43158
     - 97996
     - 59133
   * - model
     - release_a
     -  
     - 0.21445
     - 0.17545
     - 0.2205
     - 0.15919
   * - model
     - vdd_min
     -  
     - 0.81807
     - 0.6699
     - 0.85572
     - 0.63447
   * - model
     - vgs1_0
     -  
     - 0.28811
     - 0.23665
     - 0.30304
     - 0.22237
   * - model
     - vgs1_1
     -  
     - -0.00032238
     - -0.00026741
     - -0.00025099
     - -0.00033696
   * - model
     - vgs1_2
     -  
     - 1.0911e-07
     - 1.6129e-08
     - 2.5202e-07
     - -1.9431e-07
   * - model
     - vgs1_3
     -  
     - 1.8795e-10
     - -2.1869e-09
     - 2.6674e-10
     - -3.0295e-09

Failures
--------

Every run at the crossings completed.
