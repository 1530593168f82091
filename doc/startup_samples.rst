Start-up on the mismatch samples
================================

The startup bench runs at ss_cold, 1.0 V, at both ends of the temperature range, on the 40 mismatch
samples that signoff draws for a row with samples (seeds 1 to 40) and on the nominal sample (0). Its
deck (tb/startup.spice) is cut down to its first code set, the nominal codes (SLOPE 8, MAG 13), in a
copy that the record writes beside its runs. settle_us is the time from the start of the supply ramp
until VREF stays within 1% of its final value, start_released is 1 once the injector has let go, and
start_op_error_pct compares the final VREF with the released DC operating point.

Every figure comes from ``make startup-samples``, run on 2026-12-25 on the schematic netlists. The
runs took 15 minutes in all with ``-j 2``, and their folders are in
``build/records/startup-samples``.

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
     - 60.836 (sample 11)
     - 2, 4, 5, 6, 7, 12, 16, 20, 23, 26, 28, 33, 37, 40
   * - settle_us
     - 85
     - ≤ 100
     - 39.163 (sample 28)
     - none
   * - start_released
     - -40
     - ≥ 1
     - 0 (sample 4)
     - none
   * - start_released
     - 85
     - ≥ 1
     - 1 (sample 1)
     - none
   * - start_op_error_pct
     - -40
     - ≤ 1
     - 0.006234 (sample 38)
     - 2, 4, 5, 6, 7, 12, 16, 20, 23, 26, 28, 33, 37, 40
   * - start_op_error_pct
     - 85
     - ≤ 1
     - 0.0085223 (sample 29)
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
     - 58.934
     - 1
     - 0.005946
     - 38.957
     - 1
     - 0.0066153
   * - 1
     - 59.404
     - 1
     - 0.0057621
     - 38.973
     - 1
     - 0.0062618
   * - 2
     - none
     - 1
     - none
     - 39.054
     - 1
     - 0.0044929
   * - 3
     - 52.699
     - 1
     - 0.0054833
     - 38.972
     - 1
     - 0.0063251
   * - 4
     - none
     - 0
     - none
     - 38.955
     - 1
     - 0.007559
   * - 5
     - none
     - 0
     - none
     - 38.972
     - 1
     - 0.0066376
   * - 6
     - none
     - 0
     - none
     - 39.046
     - 1
     - 0.0077696
   * - 7
     - none
     - 0
     - none
     - 38.97
     - 1
     - 0.0065486
   * - 8
     - 57.995
     - 1
     - 0.0054811
     - 38.911
     - 1
     - 0.0055058
   * - 9
     - 58.947
     - 1
     - 0.0056332
     - 38.983
     - 1
     - 0.0058637
   * - 10
     - 58.861
     - 1
     - 0.0050966
     - 38.976
     - 1
     - 0.0062483
   * - 11
     - 60.836
     - 1
     - 0.0059266
     - 39.138
     - 1
     - 0.0072102
   * - 12
     - none
     - 1
     - none
     - 39.063
     - 1
     - 0.0065176
   * - 13
     - 53.157
     - 1
     - 0.0049239
     - 38.865
     - 1
     - 0.0067322
   * - 14
     - 58.959
     - 1
     - 0.0022483
     - 39.056
     - 1
     - 0.0074044
   * - 15
     - 58.961
     - 1
     - 0.0056089
     - 38.971
     - 1
     - 0.0034281
   * - 16
     - none
     - 1
     - none
     - 38.928
     - 1
     - 0.0077218
   * - 17
     - 58.796
     - 1
     - 0.0051753
     - 38.965
     - 1
     - 0.0066797
   * - 18
     - 51.918
     - 1
     - 0.0012539
     - 38.945
     - 1
     - 0.0076575
   * - 19
     - 59.932
     - 1
     - 0.006214
     - 39.078
     - 1
     - 0.006126
   * - 20
     - none
     - 0
     - none
     - 39.057
     - 1
     - 0.0041286
   * - 21
     - 58.718
     - 1
     - 0.0021976
     - 39.054
     - 1
     - 0.0042038
   * - 22
     - 60.135
     - 1
     - 0.0062024
     - 39.153
     - 1
     - 0.003779
   * - 23
     - none
     - 0
     - none
     - 39.033
     - 1
     - 0.0083646
   * - 24
     - 57.88
     - 1
     - 0.0051931
     - 38.974
     - 1
     - 0.0064752
   * - 25
     - 58.579
     - 1
     - 0.0053183
     - 38.983
     - 1
     - 0.0058135
   * - 26
     - none
     - 0
     - none
     - 38.956
     - 1
     - 0.0073841
   * - 27
     - 59.587
     - 1
     - 0.0058094
     - 39.072
     - 1
     - 0.0063613
   * - 28
     - none
     - 1
     - none
     - 39.163
     - 1
     - 0.006725
   * - 29
     - 53.484
     - 1
     - 0.0044698
     - 39.03
     - 1
     - 0.0085223
   * - 30
     - 53.649
     - 1
     - 0.006157
     - 38.872
     - 1
     - 0.0063898
   * - 31
     - 58.856
     - 1
     - 0.0057048
     - 38.916
     - 1
     - 0.0059202
   * - 32
     - 60.029
     - 1
     - 0.0057799
     - 39.052
     - 1
     - 0.0070343
   * - 33
     - none
     - 0
     - none
     - 39.064
     - 1
     - 0.0036885
   * - 34
     - 59.175
     - 1
     - 0.0058284
     - 38.989
     - 1
     - 0.0056176
   * - 35
     - 58.549
     - 1
     - 0.0055695
     - 38.991
     - 1
     - 0.0022259
   * - 36
     - 59.752
     - 1
     - 0.0054938
     - 39.045
     - 1
     - 0.0068447
   * - 37
     - none
     - 1
     - none
     - 38.983
     - 1
     - 0.005983
   * - 38
     - 60.347
     - 1
     - 0.006234
     - 39.073
     - 1
     - 0.0064688
   * - 39
     - 58.248
     - 1
     - 0.0054325
     - 38.987
     - 1
     - 0.0022661
   * - 40
     - none
     - 1
     - none
     - 38.977
     - 1
     - 0.0060548

Failures
--------

.. list-table::
   :header-rows: 1

   * - Sample
     - Temperature (C)
     - Message
   * - 2
     - -40
     - ``startup: no released operating point to compare with``
   * - 4
     - -40
     - ``startup: the operating point still injects``
   * - 5
     - -40
     - ``startup: the operating point still injects``
   * - 6
     - -40
     - ``startup: the operating point still injects``
   * - 7
     - -40
     - ``startup: the operating point still injects``
   * - 12
     - -40
     - ``startup: no released operating point to compare with``
   * - 16
     - -40
     - ``startup: the operating point still injects``
   * - 20
     - -40
     - ``startup: the operating point still injects``
   * - 23
     - -40
     - ``startup: the operating point still injects``
   * - 26
     - -40
     - ``startup: the operating point still injects``
   * - 28
     - -40
     - ``startup: no released operating point to compare with``
   * - 33
     - -40
     - ``startup: the operating point still injects``
   * - 37
     - -40
     - ``startup: no released operating point to compare with``
   * - 40
     - -40
     - ``startup: no released operating point to compare with``
   * -  
     -  
     - ``startup_nominal ss_cold temp=-40.0 vdd=1.0 mismatch: 14 of 40 runs failed: ngspice: exit code 1; see build/records/startup-samples/samples/spec/startup_nominal/ss_cold_temp_-40.0_vdd_1.0_sample_2/run.log``
