Start-up on the mismatch samples
================================

The startup bench runs at ss_cold, 1.0 V, at both ends of the temperature range, on the 40 mismatch
samples that signoff draws for a row with samples (seeds 1 to 40) and on the nominal sample (0). Its
deck (tb/startup.spice) is cut down to its first code set, the nominal codes (SLOPE 8, MAG 13), in a
copy that the record writes beside its runs. settle_us is the time from the start of the supply ramp
until VREF stays within 1% of its final value, start_released is 1 once the injector has let go, and
start_op_error_pct compares the final VREF with the released DC operating point.

Every figure comes from ``make startup-samples``, run on 2026-12-25 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 33 minutes in all with ``-j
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
     - 88.759 (sample 1)
     - 8, 27, 36
   * - settle_us
     - 85
     - ≤ 100
     - 51.013 (sample 33)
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
     - 46.427 (sample 27)
     - 8, 36
   * - start_op_error_pct
     - 85
     - ≤ 1
     - 0.053877 (sample 21)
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
     - 80.61
     - 1
     - 0.049249
     - 50.819
     - 1
     - 0.03985
   * - 1
     - 88.759
     - 1
     - 0.069146
     - 50.913
     - 1
     - 0.049893
   * - 2
     - 79.679
     - 1
     - 0.072981
     - 50.913
     - 1
     - 0.045307
   * - 3
     - 80.783
     - 1
     - 0.047293
     - 50.92
     - 1
     - 0.039022
   * - 4
     - 79.513
     - 1
     - 0.037074
     - 50.818
     - 1
     - 0.036223
   * - 5
     - 80.1
     - 1
     - 0.071774
     - 50.83
     - 1
     - 0.048401
   * - 6
     - 81.908
     - 1
     - 0.049337
     - 51.013
     - 1
     - 0.047132
   * - 7
     - 81.757
     - 1
     - 0.081408
     - 50.911
     - 1
     - 0.047723
   * - 8
     - none
     - 1
     - none
     - 50.906
     - 1
     - 0.051342
   * - 9
     - 80.812
     - 1
     - 0.04994
     - 50.923
     - 1
     - 0.041323
   * - 10
     - 80.876
     - 1
     - 0.039181
     - 50.917
     - 1
     - 0.039337
   * - 11
     - 80.182
     - 1
     - 0.066402
     - 50.815
     - 1
     - 0.046968
   * - 12
     - 81.457
     - 1
     - 0.057597
     - 50.915
     - 1
     - 0.039076
   * - 13
     - 78.525
     - 1
     - 0.046841
     - 50.817
     - 1
     - 0.038721
   * - 14
     - 80.007
     - 1
     - 0.03868
     - 50.818
     - 1
     - 0.043771
   * - 15
     - 80.309
     - 1
     - 0.059177
     - 50.816
     - 1
     - 0.045061
   * - 16
     - 78.566
     - 1
     - 0.053389
     - 50.813
     - 1
     - 0.046321
   * - 17
     - 80.039
     - 1
     - 0.070579
     - 50.814
     - 1
     - 0.046241
   * - 18
     - 80.005
     - 1
     - 0.029087
     - 50.825
     - 1
     - 0.034397
   * - 19
     - 78.963
     - 1
     - 0.02139
     - 50.823
     - 1
     - 0.033181
   * - 20
     - 80.415
     - 1
     - 0.03232
     - 50.831
     - 1
     - 0.034385
   * - 21
     - 79.224
     - 1
     - 0.07536
     - 50.814
     - 1
     - 0.053877
   * - 22
     - 80.055
     - 1
     - 0.027419
     - 50.831
     - 1
     - 0.0347
   * - 23
     - 80.12
     - 1
     - 0.093546
     - 50.818
     - 1
     - 0.051084
   * - 24
     - 80.627
     - 1
     - 0.049125
     - 50.914
     - 1
     - 0.038988
   * - 25
     - 80.133
     - 1
     - 0.040441
     - 50.822
     - 1
     - 0.041479
   * - 26
     - 80.506
     - 1
     - 0.04269
     - 50.82
     - 1
     - 0.041212
   * - 27
     - none
     - 1
     - 46.427
     - 50.929
     - 1
     - 0.035484
   * - 28
     - 81.587
     - 1
     - 0.061991
     - 50.919
     - 1
     - 0.041621
   * - 29
     - 80.664
     - 1
     - 0.06353
     - 50.923
     - 1
     - 0.046376
   * - 30
     - 78.545
     - 1
     - 0.027858
     - 50.82
     - 1
     - 0.035826
   * - 31
     - 80.543
     - 1
     - 0.036921
     - 50.921
     - 1
     - 0.042629
   * - 32
     - 79.471
     - 1
     - 0.060121
     - 50.813
     - 1
     - 0.047436
   * - 33
     - 82.069
     - 1
     - 0.094861
     - 51.013
     - 1
     - 0.046422
   * - 34
     - 80.177
     - 1
     - 0.044772
     - 50.916
     - 1
     - 0.044415
   * - 35
     - 80.024
     - 1
     - 0.058013
     - 50.821
     - 1
     - 0.050206
   * - 36
     - none
     - 1
     - none
     - 50.916
     - 1
     - 0.046924
   * - 37
     - 80.764
     - 1
     - 0.052273
     - 50.922
     - 1
     - 0.04395
   * - 38
     - 80.155
     - 1
     - 0.054623
     - 50.873
     - 1
     - 0.046228
   * - 39
     - 80.835
     - 1
     - 0.045757
     - 50.828
     - 1
     - 0.036991
   * - 40
     - 79.969
     - 1
     - 0.04459
     - 50.82
     - 1
     - 0.044903

Failures
--------

.. list-table::
   :header-rows: 1

   * - Sample
     - Temperature (C)
     - Message
   * - 8
     - -40
     - ``error: slope 8 mag 13, no released operating point to compare with``
   * - 27
     - -40
     - ``startup: slope 8 mag 13, final vref is off the released operating point, no settling time``
   * - 36
     - -40
     - ``error: slope 8 mag 13, no released operating point to compare with``
   * -  
     -  
     - ``startup_nominal ss_cold temp=-40.0 vdd=1.0 mismatch: 2 of 40 runs failed: ngspice: error: slope 8 mag 13, no released operating point to compare with; see build/records/startup-samples/samples/spec/startup_nominal/ss_cold_temp_-40.0_vdd_1.0_sample_8/run.log``
