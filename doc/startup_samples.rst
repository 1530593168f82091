Start-up on the mismatch samples
================================

The startup bench runs at ss_cold, 1.0 V, at both ends of the temperature range, on the 40 mismatch
samples that signoff draws for a row with samples (seeds 1 to 40) and on the nominal sample (0). Its
deck (tb/startup.spice) is cut down to its first code set, the nominal codes (SLOPE 8, MAG 13), in a
copy that the record writes beside its runs. settle_us is the time from the start of the supply ramp
until VREF stays within 1% of its final value, start_released is 1 once the injector has let go, and
start_op_error_pct compares the final VREF with the released DC operating point.

Every figure comes from ``make startup-samples``, run on 2026-12-26 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 21 minutes in all with ``-j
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
     - 79.715 (sample 14)
     - none
   * - settle_us
     - 85
     - ≤ 100
     - 71.318 (sample 13)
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
     - 0.094169 (sample 13)
     - none
   * - start_op_error_pct
     - 85
     - ≤ 1
     - 0.068146 (sample 13)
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
     - 71.934
     - 1
     - 0.044711
     - 70.235
     - 1
     - 0.050782
   * - 1
     - 72.159
     - 1
     - 0.026249
     - 69.933
     - 1
     - 0.044796
   * - 2
     - 79.051
     - 1
     - 0.043661
     - 70.315
     - 1
     - 0.056269
   * - 3
     - 70.186
     - 1
     - 0.049769
     - 70.354
     - 1
     - 0.060027
   * - 4
     - 71.695
     - 1
     - 0.041423
     - 70.331
     - 1
     - 0.057476
   * - 5
     - 78.88
     - 1
     - 0.040225
     - 70.347
     - 1
     - 0.055371
   * - 6
     - 78.374
     - 1
     - 0.03604
     - 70.106
     - 1
     - 0.052183
   * - 7
     - 70.288
     - 1
     - 0.065236
     - 70.497
     - 1
     - 0.057635
   * - 8
     - 71.671
     - 1
     - 0.054392
     - 70.585
     - 1
     - 0.058763
   * - 9
     - 71.829
     - 1
     - 0.029243
     - 69.988
     - 1
     - 0.046883
   * - 10
     - 78.706
     - 1
     - 0.043649
     - 70.283
     - 1
     - 0.05608
   * - 11
     - 77.974
     - 1
     - 0.022773
     - 69.703
     - 1
     - 0.039852
   * - 12
     - 71.234
     - 1
     - 0.082271
     - 70.719
     - 1
     - 0.061242
   * - 13
     - 69.387
     - 1
     - 0.094169
     - 71.318
     - 1
     - 0.068146
   * - 14
     - 79.715
     - 1
     - 0.033
     - 70.005
     - 1
     - 0.049397
   * - 15
     - 70.803
     - 1
     - 0.030222
     - 69.953
     - 1
     - 0.053353
   * - 16
     - 71.015
     - 1
     - 0.029736
     - 69.815
     - 1
     - 0.045068
   * - 17
     - 71.864
     - 1
     - 0.062838
     - 70.528
     - 1
     - 0.058776
   * - 18
     - 71.75
     - 1
     - 0.063617
     - 70.764
     - 1
     - 0.059
   * - 19
     - 72.337
     - 1
     - 0.032988
     - 70.143
     - 1
     - 0.047906
   * - 20
     - 78.468
     - 1
     - 0.035856
     - 69.869
     - 1
     - 0.046513
   * - 21
     - 70.983
     - 1
     - 0.048426
     - 70.393
     - 1
     - 0.05582
   * - 22
     - 78.834
     - 1
     - 0.026289
     - 69.634
     - 1
     - 0.040878
   * - 23
     - 78.735
     - 1
     - 0.031446
     - 70.007
     - 1
     - 0.046726
   * - 24
     - 79.1
     - 1
     - 0.06809
     - 70.392
     - 1
     - 0.050547
   * - 25
     - 70.227
     - 1
     - 0.058886
     - 70.439
     - 1
     - 0.056391
   * - 26
     - 72.08
     - 1
     - 0.052743
     - 70.241
     - 1
     - 0.055315
   * - 27
     - 70.238
     - 1
     - 0.08566
     - 71.281
     - 1
     - 0.067271
   * - 28
     - 71.899
     - 1
     - 0.035905
     - 70.146
     - 1
     - 0.050647
   * - 29
     - 72.001
     - 1
     - 0.046483
     - 70.275
     - 1
     - 0.052351
   * - 30
     - 71.611
     - 1
     - 0.082176
     - 70.958
     - 1
     - 0.057803
   * - 31
     - 71.665
     - 1
     - 0.035068
     - 70.132
     - 1
     - 0.046533
   * - 32
     - 71.476
     - 1
     - 0.047161
     - 70.442
     - 1
     - 0.053805
   * - 33
     - 71.717
     - 1
     - 0.02828
     - 70.057
     - 1
     - 0.04782
   * - 34
     - 71.747
     - 1
     - 0.041775
     - 70.21
     - 1
     - 0.049104
   * - 35
     - 70.691
     - 1
     - 0.064243
     - 70.797
     - 1
     - 0.061912
   * - 36
     - 72.105
     - 1
     - 0.051612
     - 70.271
     - 1
     - 0.052588
   * - 37
     - 72.252
     - 1
     - 0.037946
     - 70.225
     - 1
     - 0.04939
   * - 38
     - 78.914
     - 1
     - 0.042684
     - 70.127
     - 1
     - 0.048243
   * - 39
     - 71.245
     - 1
     - 0.039333
     - 70.022
     - 1
     - 0.048152
   * - 40
     - 72.194
     - 1
     - 0.027584
     - 70.066
     - 1
     - 0.047621

Failures
--------

Every sample released and settled with all three figures.
