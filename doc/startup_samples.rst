Start-up on the mismatch samples
================================

The startup bench runs at ss_cold, 1.0 V, at both ends of the temperature range, on the 40 mismatch
samples that signoff draws for a row with samples (seeds 1 to 40) and on the nominal sample (0). Its
deck (tb/startup.spice) is cut down to its first code set, the nominal codes (SLOPE 8, MAG 13), in a
copy that the record writes beside its runs. settle_us is the time from the start of the supply ramp
until VREF stays within 1% of its final value, start_released is 1 once the injector has let go, and
start_op_error_pct compares the final VREF with the released DC operating point.

Every figure comes from ``make startup-samples``, run on 2026-12-25 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 15 minutes in all with ``-j
4``, and their folders are in ``build/records/startup-samples``.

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
     - 89.021 (sample 1)
     - none
   * - settle_us
     - 85
     - ≤ 100
     - 51.062 (sample 28)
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
     - 0.092966 (sample 23)
     - none
   * - start_op_error_pct
     - 85
     - ≤ 1
     - 0.062565 (sample 21)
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
     - 80.714
     - 1
     - 0.046006
     - 50.963
     - 1
     - 0.051422
   * - 1
     - 89.021
     - 1
     - 0.06751
     - 51.062
     - 1
     - 0.058962
   * - 2
     - 79.917
     - 1
     - 0.070956
     - 50.961
     - 1
     - 0.057999
   * - 3
     - 80.841
     - 1
     - 0.044138
     - 50.962
     - 1
     - 0.046714
   * - 4
     - 79.689
     - 1
     - 0.035352
     - 50.922
     - 1
     - 0.044391
   * - 5
     - 80.164
     - 1
     - 0.06867
     - 50.961
     - 1
     - 0.057383
   * - 6
     - 81.897
     - 1
     - 0.044992
     - 51.058
     - 1
     - 0.055562
   * - 7
     - 81.835
     - 1
     - 0.074826
     - 51.062
     - 1
     - 0.055157
   * - 8
     - 81.209
     - 1
     - 0.085536
     - 50.958
     - 1
     - 0.059172
   * - 9
     - 80.852
     - 1
     - 0.047343
     - 50.941
     - 1
     - 0.049475
   * - 10
     - 80.937
     - 1
     - 0.038305
     - 50.963
     - 1
     - 0.047466
   * - 11
     - 80.348
     - 1
     - 0.063105
     - 50.962
     - 1
     - 0.055184
   * - 12
     - 81.471
     - 1
     - 0.053484
     - 51.062
     - 1
     - 0.046924
   * - 13
     - 78.813
     - 1
     - 0.045227
     - 50.925
     - 1
     - 0.047143
   * - 14
     - 80.171
     - 1
     - 0.036631
     - 50.952
     - 1
     - 0.052438
   * - 15
     - 80.424
     - 1
     - 0.055377
     - 50.947
     - 1
     - 0.049461
   * - 16
     - 78.9
     - 1
     - 0.051421
     - 50.862
     - 1
     - 0.055005
   * - 17
     - 80.144
     - 1
     - 0.068629
     - 50.965
     - 1
     - 0.054989
   * - 18
     - 80.172
     - 1
     - 0.028281
     - 50.942
     - 1
     - 0.042359
   * - 19
     - 79.08
     - 1
     - 0.020246
     - 50.939
     - 1
     - 0.040439
   * - 20
     - 80.542
     - 1
     - 0.030735
     - 50.964
     - 1
     - 0.041724
   * - 21
     - 79.543
     - 1
     - 0.074205
     - 50.961
     - 1
     - 0.062565
   * - 22
     - 80.243
     - 1
     - 0.027236
     - 50.944
     - 1
     - 0.043023
   * - 23
     - 80.178
     - 1
     - 0.092966
     - 50.959
     - 1
     - 0.060045
   * - 24
     - 80.68
     - 1
     - 0.045284
     - 50.963
     - 1
     - 0.046348
   * - 25
     - 80.3
     - 1
     - 0.03702
     - 50.963
     - 1
     - 0.048957
   * - 26
     - 80.651
     - 1
     - 0.040056
     - 50.963
     - 1
     - 0.049898
   * - 27
     - 80.525
     - 1
     - 0.031538
     - 50.966
     - 1
     - 0.043587
   * - 28
     - 81.569
     - 1
     - 0.059986
     - 51.062
     - 1
     - 0.05041
   * - 29
     - 80.81
     - 1
     - 0.058854
     - 50.963
     - 1
     - 0.053856
   * - 30
     - 78.874
     - 1
     - 0.026422
     - 50.862
     - 1
     - 0.043672
   * - 31
     - 80.659
     - 1
     - 0.034975
     - 50.965
     - 1
     - 0.050644
   * - 32
     - 79.77
     - 1
     - 0.056037
     - 50.962
     - 1
     - 0.054685
   * - 33
     - 82.123
     - 1
     - 0.089527
     - 51.061
     - 1
     - 0.053635
   * - 34
     - 80.386
     - 1
     - 0.042747
     - 50.961
     - 1
     - 0.053095
   * - 35
     - 80.187
     - 1
     - 0.055219
     - 50.966
     - 1
     - 0.059042
   * - 36
     - 82.012
     - 1
     - 0.0821
     - 51.027
     - 1
     - 0.055632
   * - 37
     - 80.825
     - 1
     - 0.047368
     - 50.961
     - 1
     - 0.051427
   * - 38
     - 80.292
     - 1
     - 0.050593
     - 50.963
     - 1
     - 0.051025
   * - 39
     - 80.911
     - 1
     - 0.042056
     - 50.942
     - 1
     - 0.044713
   * - 40
     - 80.044
     - 1
     - 0.041482
     - 50.964
     - 1
     - 0.052802

Failures
--------

Every sample released and settled with all three figures.
