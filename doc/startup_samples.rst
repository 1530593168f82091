Start-up on the mismatch samples
================================

The startup bench runs at ss_cold, 1.0 V, at both ends of the temperature range, on the 40 mismatch
samples that signoff draws for a row with samples (seeds 1 to 40) and on the nominal sample (0). Its
deck (tb/startup.spice) is cut down to its first code set, the nominal codes (SLOPE 8, MAG 13), in a
copy that the record writes beside its runs. settle_us is the time from the start of the supply ramp
until VREF stays within 1% of its final value, start_released is 1 once the injector has let go, and
start_op_error_pct compares the final VREF with the released DC operating point.

Every figure comes from ``make startup-samples``, run on 2026-12-25 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 24 minutes in all with ``-j
3``, and their folders are in ``build/records/startup-samples``.

Worst samples
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature (C)
     - Limit
     - Worst
     - Samples with no value
   * - settle_us
     - -40
     - ≤ 100
     - 88.78 (sample 1)
     - none
   * - settle_us
     - 85
     - ≤ 100
     - 51.011 (sample 6)
     - none
   * - start_released
     - -40
     - ≥ 1
     - 1 (sample 1)
     - none
   * - start_released
     - 85
     - ≥ 1
     - 1 (sample 1)
     - none
   * - start_op_error_pct
     - -40
     - ≤ 1
     - 0.093672 (sample 23)
     - none
   * - start_op_error_pct
     - 85
     - ≤ 1
     - 0.053746 (sample 21)
     - none

Every sample
------------

.. list-table::
   :header-rows: 1

   * - Sample
     - settle_us at -40 C
     - start_released at -40 C
     - start_op_error_pct at -40 C
     - settle_us at 85 C
     - start_released at 85 C
     - start_op_error_pct at 85 C
   * - 0
     - 80.619
     - 1
     - 0.049316
     - 50.911
     - 1
     - 0.043525
   * - 1
     - 88.78
     - 1
     - 0.071136
     - 51.007
     - 1
     - 0.050293
   * - 2
     - 79.671
     - 1
     - 0.072567
     - 50.907
     - 1
     - 0.049677
   * - 3
     - 80.797
     - 1
     - 0.046616
     - 50.91
     - 1
     - 0.038942
   * - 4
     - 79.559
     - 1
     - 0.037968
     - 50.907
     - 1
     - 0.036484
   * - 5
     - 80.042
     - 1
     - 0.072448
     - 50.906
     - 1
     - 0.049128
   * - 6
     - 81.946
     - 1
     - 0.049107
     - 51.011
     - 1
     - 0.04705
   * - 7
     - 81.756
     - 1
     - 0.079249
     - 51.008
     - 1
     - 0.046987
   * - 8
     - 81.124
     - 1
     - 0.08917
     - 50.902
     - 1
     - 0.050713
   * - 9
     - 80.8
     - 1
     - 0.050925
     - 50.915
     - 1
     - 0.041566
   * - 10
     - 80.914
     - 1
     - 0.039966
     - 50.909
     - 1
     - 0.03952
   * - 11
     - 80.135
     - 1
     - 0.066576
     - 50.909
     - 1
     - 0.047119
   * - 12
     - 81.445
     - 1
     - 0.057967
     - 50.909
     - 1
     - 0.039179
   * - 13
     - 78.403
     - 1
     - 0.04766
     - 50.809
     - 1
     - 0.039023
   * - 14
     - 80.034
     - 1
     - 0.0393
     - 50.813
     - 1
     - 0.043798
   * - 15
     - 80.295
     - 1
     - 0.059429
     - 50.912
     - 1
     - 0.041348
   * - 16
     - 78.525
     - 1
     - 0.054219
     - 50.81
     - 1
     - 0.046429
   * - 17
     - 79.965
     - 1
     - 0.071123
     - 50.907
     - 1
     - 0.046616
   * - 18
     - 80.047
     - 1
     - 0.02985
     - 50.914
     - 1
     - 0.037998
   * - 19
     - 78.824
     - 1
     - 0.021168
     - 50.812
     - 1
     - 0.03304
   * - 20
     - 80.463
     - 1
     - 0.032158
     - 50.916
     - 1
     - 0.034404
   * - 21
     - 79.28
     - 1
     - 0.074967
     - 50.811
     - 1
     - 0.053746
   * - 22
     - 80.127
     - 1
     - 0.028789
     - 50.92
     - 1
     - 0.035263
   * - 23
     - 80.07
     - 1
     - 0.093672
     - 50.903
     - 1
     - 0.051617
   * - 24
     - 80.645
     - 1
     - 0.047877
     - 50.908
     - 1
     - 0.038606
   * - 25
     - 80.175
     - 1
     - 0.039295
     - 50.811
     - 1
     - 0.041335
   * - 26
     - 80.578
     - 1
     - 0.043301
     - 50.896
     - 1
     - 0.040828
   * - 27
     - 80.416
     - 1
     - 0.033916
     - 50.921
     - 1
     - 0.036071
   * - 28
     - 81.589
     - 1
     - 0.063629
     - 50.91
     - 1
     - 0.045971
   * - 29
     - 80.685
     - 1
     - 0.061686
     - 50.912
     - 1
     - 0.045756
   * - 30
     - 78.647
     - 1
     - 0.028005
     - 50.809
     - 1
     - 0.036193
   * - 31
     - 80.56
     - 1
     - 0.037387
     - 50.914
     - 1
     - 0.042701
   * - 32
     - 79.55
     - 1
     - 0.058586
     - 50.808
     - 1
     - 0.046594
   * - 33
     - 82.199
     - 1
     - 0.093124
     - 51.006
     - 1
     - 0.045679
   * - 34
     - 80.252
     - 1
     - 0.046118
     - 50.907
     - 1
     - 0.045085
   * - 35
     - 80.064
     - 1
     - 0.058292
     - 50.816
     - 1
     - 0.050413
   * - 36
     - 82.006
     - 1
     - 0.086892
     - 50.91
     - 1
     - 0.046977
   * - 37
     - 80.766
     - 1
     - 0.050821
     - 50.909
     - 1
     - 0.043576
   * - 38
     - 80.147
     - 1
     - 0.053839
     - 50.91
     - 1
     - 0.042857
   * - 39
     - 80.867
     - 1
     - 0.045428
     - 50.916
     - 1
     - 0.040624
   * - 40
     - 79.904
     - 1
     - 0.044933
     - 50.912
     - 1
     - 0.044767

Failures
--------

Every sample released and settled with all three figures.
