Start-up on the mismatch samples
================================

The startup bench runs at ss_cold, 1.0 V, at both ends of the temperature range, on the 40 mismatch
samples that signoff draws for a row with samples (seeds 1 to 40) and on the nominal sample (0). Its
deck (tb/startup.spice) is cut down to its first code set, the nominal codes (SLOPE 8, MAG 13), in a
copy that the record writes beside its runs. settle_us is the time from the start of the supply ramp
until VREF stays within 1% of its final value, start_released is 1 once the injector has let go, and
start_op_error_pct compares the final VREF with the released DC operating point.

Every figure comes from ``make startup-samples``, run on 2026-12-26 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 28 minutes in all with ``-j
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
     - 79.593 (sample 34)
     - none
   * - settle_us
     - 85
     - ≤ 100
     - 71.181 (sample 27)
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
     - 0.094888 (sample 18)
     - none
   * - start_op_error_pct
     - 85
     - ≤ 1
     - 0.068749 (sample 18)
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
     - 71.941
     - 1
     - 0.044608
     - 70.28
     - 1
     - 0.050098
   * - 1
     - 72.126
     - 1
     - 0.037363
     - 70.134
     - 1
     - 0.052161
   * - 2
     - 79.556
     - 1
     - 0.053397
     - 70.486
     - 1
     - 0.056576
   * - 3
     - 71.76
     - 1
     - 0.032788
     - 70.159
     - 1
     - 0.051543
   * - 4
     - 71.461
     - 1
     - 0.061152
     - 70.446
     - 1
     - 0.054265
   * - 5
     - 70.493
     - 1
     - 0.089531
     - 70.678
     - 1
     - 0.062069
   * - 6
     - 71.652
     - 1
     - 0.026792
     - 69.878
     - 1
     - 0.047102
   * - 7
     - 70.93
     - 1
     - 0.04316
     - 70.339
     - 1
     - 0.059824
   * - 8
     - 78.55
     - 1
     - 0.042821
     - 70.36
     - 1
     - 0.053251
   * - 9
     - 72.002
     - 1
     - 0.05926
     - 70.413
     - 1
     - 0.05266
   * - 10
     - 78.706
     - 1
     - 0.065321
     - 70.511
     - 1
     - 0.059102
   * - 11
     - 72.143
     - 1
     - 0.030803
     - 69.959
     - 1
     - 0.049281
   * - 12
     - 71.798
     - 1
     - 0.0593
     - 70.448
     - 1
     - 0.060574
   * - 13
     - 70.667
     - 1
     - 0.064856
     - 70.988
     - 1
     - 0.059352
   * - 14
     - 72.06
     - 1
     - 0.050855
     - 70.175
     - 1
     - 0.053977
   * - 15
     - 70.367
     - 1
     - 0.052937
     - 70.328
     - 1
     - 0.059408
   * - 16
     - 71.826
     - 1
     - 0.02782
     - 69.887
     - 1
     - 0.046782
   * - 17
     - 70.547
     - 1
     - 0.07469
     - 70.607
     - 1
     - 0.064791
   * - 18
     - 69.803
     - 1
     - 0.094888
     - 70.846
     - 1
     - 0.068749
   * - 19
     - 71.748
     - 1
     - 0.045398
     - 70.271
     - 1
     - 0.051245
   * - 20
     - 78.394
     - 1
     - 0.029585
     - 69.815
     - 1
     - 0.046136
   * - 21
     - 70.934
     - 1
     - 0.054032
     - 70.393
     - 1
     - 0.0603
   * - 22
     - 71.722
     - 1
     - 0.021455
     - 69.471
     - 1
     - 0.039273
   * - 23
     - 79.354
     - 1
     - 0.05146
     - 70.292
     - 1
     - 0.052783
   * - 24
     - 78.939
     - 1
     - 0.04408
     - 70.171
     - 1
     - 0.04686
   * - 25
     - 71.215
     - 1
     - 0.024459
     - 69.943
     - 1
     - 0.046665
   * - 26
     - 69.9
     - 1
     - 0.085596
     - 70.53
     - 1
     - 0.063785
   * - 27
     - 70.749
     - 1
     - 0.073809
     - 71.181
     - 1
     - 0.060023
   * - 28
     - 72.117
     - 1
     - 0.034081
     - 70.132
     - 1
     - 0.049219
   * - 29
     - 71.634
     - 1
     - 0.046032
     - 70.321
     - 1
     - 0.052949
   * - 30
     - 78.886
     - 1
     - 0.049481
     - 70.499
     - 1
     - 0.047471
   * - 31
     - 72.145
     - 1
     - 0.036477
     - 70.171
     - 1
     - 0.04563
   * - 32
     - 71.143
     - 1
     - 0.039352
     - 70.254
     - 1
     - 0.050384
   * - 33
     - 71.614
     - 1
     - 0.04504
     - 70.382
     - 1
     - 0.054061
   * - 34
     - 79.593
     - 1
     - 0.049107
     - 70.425
     - 1
     - 0.055649
   * - 35
     - 71.095
     - 1
     - 0.060017
     - 70.881
     - 1
     - 0.059026
   * - 36
     - 78.971
     - 1
     - 0.033066
     - 70.136
     - 1
     - 0.047609
   * - 37
     - 78.801
     - 1
     - 0.053682
     - 70.469
     - 1
     - 0.052763
   * - 38
     - 79.219
     - 1
     - 0.033948
     - 69.96
     - 1
     - 0.043454
   * - 39
     - 72.059
     - 1
     - 0.027892
     - 69.725
     - 1
     - 0.040019
   * - 40
     - 71.74
     - 1
     - 0.030289
     - 70.096
     - 1
     - 0.046365

Failures
--------

Every sample released and settled with all three figures.
